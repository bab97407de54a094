# by hand after make all, from the top directory
# a scratch deck takes its bench from the stem, which needs second expansion
.SECONDEXPANSION:

SIGNOFF_SIM := signoff sim signoff/monitor.toml
OUT := build/crossings
BLOCKS := mirror_loop startup mirror_emi comparator delay supply_ok
OSDI := $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi)
CELLS := supply_ok divider delay ls_up ls_down mirror comparator

# mos res cap temp vdd vrail
# the passive crossings take the temperature at which the delay comes nearest its limit
ss_cold_2v7 := ss wcs wcs -40 1.08 2.7
ff_hot_2v7 := ff bcs bcs 125 1.32 2.7
ff_wcs_hot := ff wcs wcs 125 1.32 3.3
ss_bcs_cold := ss bcs bcs -40 1.08 3.3

# signoff runs the block benches at the 2.7 V corners, so only levels needs a scratch deck there
SCRATCH := $(foreach c,ss_cold_2v7 ff_hot_2v7,$(c)/levels) \
	$(foreach c,ff_wcs_hot ss_bcs_cold,$(BLOCKS:%=$(c)/%) $(c)/levels $(c)/trip)

.PHONY: crossings signoff_crossings cold_code_hot
.SECONDARY:

crossings: signoff_crossings $(SCRATCH:%=$(OUT)/%/run.log)
	cat $(OUT)/*/signoff.log > $(OUT)/figures.txt
	grep -H -E '^[a-z_0-9]+ += +[-0-9]' $(SCRATCH:%=$(OUT)/%/run.log) >> $(OUT)/figures.txt; true

# corners on a 2.7 V rail
signoff_crossings:
	@mkdir -p $(OUT)/ss_cold_2v7 $(OUT)/ff_hot_2v7
	-$(SIGNOFF_SIM) $(BLOCKS) --corner slow_cold --at vrail=2.7 -j 1 --out $(OUT)/ss_cold_2v7/signoff > $(OUT)/ss_cold_2v7/signoff.log
	-$(SIGNOFF_SIM) $(BLOCKS) --corner fast_hot --at vrail=2.7 -j 1 --out $(OUT)/ff_hot_2v7/signoff > $(OUT)/ff_hot_2v7/signoff.log

# scratch deck of one crossing
# the osdi models, cell netlists and options are added here as signoff would add them
$(OUT)/%/run.sp: benches/$$(notdir $$*).sp
	@mkdir -p $(@D)
	set -- $($(patsubst %/,%,$(dir $*))); sed -e "s/ mos_tt$$/ mos_$$1/" -e "s/ res_typ$$/ res_$$2/" \
		-e "s/ cap_typ$$/ cap_$$3/" -e '/^pre_osdi/d' -e 's#^wrdata #wrdata ../$(@D)/#' \
		-e '/^\.control/a set num_threads=1' $(OSDI:%=-e '/^\.control/a pre_osdi %') \
		-e '/^\.include harness.spice/a .include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice' \
		$(CELLS:%=-e '/^\.include harness.spice/a .include ../build/xschem/%.spice') \
		-e "\$$i .temp $$4\n.param vdd=$$5 vrail=$$6\n.option seed=1 xtrtol=7 xmu=0.4" $< > $@

# errors are ignored, so a run that stops still leaves its log and a gap in the figures
$(OUT)/%/run.log: $(OUT)/%/run.sp
	-cd benches && ngspice -b ../$< > ../$@ 2>&1
	-case $* in */mirror_emi) SIGNOFF_DIR=$(@D) build/venv/bin/python model/mirror_emi_post.py >> $@ ;; \
		*/trip) SIGNOFF_DIR=$(@D) build/venv/bin/python model/run_post.py >> $@ ;; esac

# slow_cold code at fast_hot
cold_code_hot:
	@mkdir -p $(OUT)
	$(SIGNOFF_SIM) trip --corner slow_cold --samples 0 --out $(OUT)/cch_slow_cold > $(OUT)/cch_slow_cold.log
	code=$$(sed -n 's/.* code=\([0-9]*\),.*/\1/p' $(OUT)/cch_slow_cold.log); \
	$(SIGNOFF_SIM) trip --corner fast_hot --samples 0 --at code_ovr=$$code --out $(OUT)/cch_fast_hot > $(OUT)/cch_fast_hot.log
