PDK_ROOT    ?= /opt/pdk
CTRL_CELLS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIB    := $(CTRL_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

CTRL_SYNTH := \
	read_liberty -lib $(CTRL_LIB); \
	read_slang --top ctrl rtl/ctrl.sv; \
	synth -top ctrl -flatten -nofsm; \
	dfflibmap -liberty $(CTRL_LIB); \
	abc -liberty $(CTRL_LIB); \
	opt_clean -purge; \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	insbuf -buf sg13g2_buf_1 A X; \
	opt_clean; \
	check -assert; \
	tee -q -o build/ctrl/ctrl_gates.stat stat -liberty $(CTRL_LIB); \
	read_verilog -sv -overwrite build/ctrl/cells.v; \
	hierarchy -top ctrl; \
	setattr -mod -unset top ctrl; \
	write_spice -big_endian -neg vss -pos dvdd build/ctrl/ctrl_gates.raw

.PHONY: ctrl
ctrl: build/ctrl/ctrl_gates.spice build/ctrl/ctrl_logic.spice

# blackbox cells in the kit's SPICE pin order, supply pins tied by default
build/ctrl/cells.v: $(CTRL_CELLS)/spice/sg13g2_stdcell.spice
	mkdir -p $(@D)
	awk '/^\.subckt/ { \
		printf "(* blackbox *) module %s(", $$2; \
		for (i = 3; i <= NF; i++) { \
			if ($$i == "VDD") pin = "input VDD = 1\047b1"; \
			else if ($$i == "VSS") pin = "input VSS = 1\047b0"; \
			else pin = "inout " $$i; \
			printf "%s%s", (i > 3 ? ", " : ""), pin; \
		} \
		print "); endmodule"; \
	}' $< > $@

build/ctrl/ctrl_gates.spice: rtl/ctrl.sv rtl/ctrl.mk build/ctrl/cells.v
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -p '$(CTRL_SYNTH)'
	sed -e 's/\<\(trim_in\|trim_out\)\.\([0-4]\)\>/\1\2/g' \
		-e '/^\.SUBCKT ctrl /s/$$/ dvdd vss/' build/ctrl/ctrl_gates.raw > $@

# the same netlist on the XSPICE digital views of the cells, which ngspice rolls back
build/ctrl/ctrl_logic.spice: build/ctrl/ctrl_gates.spice
	sed -e 's/\<sg13g2_/logic_/g' -e '/^\.SUBCKT ctrl /s/^\.SUBCKT ctrl /.SUBCKT ctrl_logic /' $< > $@
