# SEQUENCER BUILDS
SEQ_RTL   := rtl/macdor_seq.sv
SEQ_BUILD := build/seq
SEQ_LIB   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: seq-vvp seq-netlist seq-test

seq-vvp: $(SEQ_BUILD)/macdor_seq.vvp

$(SEQ_BUILD)/macdor_seq.vvp: $(SEQ_RTL)
	mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -s macdor_seq -o $@ $<

# GATE-LEVEL NETLIST
# Port order of every cell comes from the kit's SPICE, not from Liberty.
SEQ_KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

seq-netlist: $(SEQ_BUILD)/macdor_seq_cells.spice

$(SEQ_BUILD)/macdor_seq_mapped.json: $(SEQ_RTL)
	mkdir -p $(SEQ_BUILD)
	yosys -q -l $(SEQ_BUILD)/synth.log -p "read_liberty -lib $(SEQ_LIB); read_slang $<; synth -top macdor_seq -flatten; \
	  dfflibmap -liberty $(SEQ_LIB); abc -liberty $(SEQ_LIB); opt_clean -purge; \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  splitnets; opt_clean -purge; check -assert; stat -liberty $(SEQ_LIB); write_json $@"

$(SEQ_BUILD)/macdor_seq_cells.spice: $(SEQ_BUILD)/macdor_seq_mapped.json scripts/seq_netlist.py
	python3 scripts/seq_netlist.py $< $(SEQ_KIT_SPICE) $@

# RTL TESTS
# Both benches must run and print "failures = 0"; a missing line fails too.
seq-test:
	@result=$$(bash scripts/seq_bench.sh) && echo "$$result" && [ "$$result" = "failures = 0" ]
