"""Measurement code for the avertbitloss standby-retention supply."""
