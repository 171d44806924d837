# ICARUS BUILD FOR CO-SIMULATION
LOGIC_BUILD := build/logic
LOGIC_SOURCES := logic/rx_seq.sv logic/rx_seq_cosim.sv

.PHONY: logic
logic: $(LOGIC_BUILD)/rx_seq.vvp

$(LOGIC_BUILD)/rx_seq.vvp: $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s rx_seq_cosim -o $@ $(LOGIC_SOURCES)

# SELF-CHECKING BENCH AND RESET TEST
.PHONY: logic-bench
logic-bench:
	$(PYTHON) logic/bench.py

# OPENROAD FLOW OF THE SEQUENCER
.PHONY: flow
flow:
	$(PYTHON) logic/flow.py --dir build/flow
