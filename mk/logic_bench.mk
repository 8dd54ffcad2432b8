# Controller RTL inside the real-number model, against the cycle reference
LOGIC_BENCH_DIR := build/logic_bench

.PHONY: logic-bench
logic-bench:
	python3 benches/logic.py $(LOGIC_BENCH_DIR)
