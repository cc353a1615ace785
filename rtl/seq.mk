# SEQUENCER BUILDS
SEQ_RTL   := rtl/macdor_seq.sv
SEQ_BUILD := build/seq

.PHONY: seq-vvp seq-flow seq-netlist seq-test

seq-vvp: $(SEQ_BUILD)/macdor_seq.vvp

$(SEQ_BUILD)/macdor_seq.vvp: $(SEQ_RTL)
	mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -s macdor_seq -o $@ $<

# STOCK FLOW
# The figures file is written only when the flow, its timing and its DRC all ran, so a failed run
# is never taken as up to date.
SEQ_FLOW    := $(SEQ_BUILD)/flow
SEQ_ROUTED  := $(SEQ_FLOW)/results/ihp-sg13g2/macdor_seq/base/6_final.v
SEQ_FIGURES := $(SEQ_BUILD)/flow_figures.txt

seq-flow: $(SEQ_FIGURES)

$(SEQ_FIGURES): $(SEQ_RTL) $(wildcard flow/*) scripts/seq_flow.sh
	mkdir -p $(SEQ_BUILD)
	bash scripts/seq_flow.sh $(SEQ_FLOW) > $@.tmp
	mv $@.tmp $@
	cat $@

# ROUTED NETLIST
# Port order of every cell comes from the kit's SPICE, pin directions from its LEF.
SEQ_KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_PORTS     := clk pd bias_en if_rst_n ready

seq-netlist: $(SEQ_BUILD)/macdor_seq_cells.spice

$(SEQ_BUILD)/macdor_seq_cells.spice: $(SEQ_FIGURES) scripts/seq_netlist.py
	python3 scripts/seq_netlist.py $(SEQ_ROUTED) $(SEQ_KIT_CELLS)/spice/sg13g2_stdcell.spice \
	  $(SEQ_KIT_CELLS)/lef/sg13g2_stdcell.lef $@ --ports $(SEQ_PORTS)

# RTL TESTS
# Both benches must run and print "failures = 0"; a missing line fails too.
seq-test:
	@result=$$(bash scripts/seq_bench.sh) && echo "$$result" && [ "$$result" = "failures = 0" ]
