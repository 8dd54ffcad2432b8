"""Pieces that the command benches share."""

import os

# same front-end settings as signoff's own decks. ngspice drops trtol to 1 when XSPICE devices
# are present, which made the retention sequence several times slower, so it is set back to 7.
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
             "set xtrtol=7\n")


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if value is None:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value
