# sopra-delay: build, tests and sign-off (run from the project root)

SIGNOFF ?= signoff
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
SETTLE_CYCLES ?= 22

include mk/cosim.mk

.PHONY: all test signoff clean layout extracted layout-picture

all: cosim layout extracted

test:
	$(PYTHON) -m pytest -q tests

# sequencer's bench and flow, outside sign-off; both scripts read SETTLE_CYCLES from here
.PHONY: settle-cycles seq-bench seq-flow

settle-cycles:
	@echo '$(SETTLE_CYCLES)'

seq-bench:
	benches/seq/run.sh

seq-flow:
	flow/sopra_seq/run.sh

signoff: cosim layout extracted
	$(SIGNOFF) run signoff/sopra_delay.toml

clean: cosim-clean
	rm -rf build/signoff build/layout build/extracted build/seq_bench build/seq_flow

# drawn blocks
# Each block's script draws into a folder of its own, emptied first, because Magic reads a stale
# .mag of a generated cell before it draws a new one.
BLOCKS = apf_pair bias servo out_buffer
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(foreach block,$(BLOCKS),build/layout/$(block)/$(block).gds)

.SECONDEXPANSION:
build/layout/%.gds: layout/$$(notdir $$*).tcl
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	cd $(dir $@) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
	  $(CURDIR)/layout/$(notdir $*).tcl > magic.log 2>&1 < /dev/null
	@grep "^$(notdir $*):" $(dir $@)magic.log
	@test -s $@ || { tail -n 20 $(dir $@)magic.log; exit 1; }

# Magic's extraction, then the project's netlist. A block whose script lists isolated p-wells
# gets their junctions from layout/junctions.py. Magic gives one device a finger, and
# layout/fingers.py merges them back into one device with nf, which simulates the same and
# about three times faster.
extracted: $(foreach block,$(BLOCKS),build/extracted/$(block).spice)

build/extracted/%.spice: build/layout/%/$$*.gds layout/junctions.py layout/fingers.py signoff/%.toml
	rm -rf build/extracted/$* && mkdir -p build/extracted/$*
	$(SIGNOFF) extract -D extracted= --to build/extracted/$*/magic --out build/extracted/$*/log signoff/$*.toml $*
	if test -f build/layout/$*/$*.wells; then \
	  $(PYTHON) layout/junctions.py --extracted build/extracted/$*/magic/$*.spice \
	    --gds $< --wells build/layout/$*/$*.wells --out build/extracted/$*/wells.spice \
	    > build/extracted/$*/junctions.txt || exit 1; \
	  cat build/extracted/$*/junctions.txt; \
	else \
	  cp build/extracted/$*/magic/$*.spice build/extracted/$*/wells.spice; \
	fi
	$(PYTHON) layout/fingers.py build/extracted/$*/wells.spice --out $@

# the macro's floorplan: the drawn blocks placed, with the wire lengths that the top level's
# estimates in ip/sopra_delay.sp come from
.PHONY: floorplan
floorplan: $(foreach block,$(BLOCKS),build/layout/$(block)/$(block).gds)
	$(PYTHON) layout/floorplan.py --gds build/layout --png doc/figures/sopra_delay_floorplan.png \
	  > build/layout/floorplan.txt
	cat build/layout/floorplan.txt

layout-picture: $(foreach block,$(BLOCKS),build/layout/$(block)/$(block).gds)
	for block in $(BLOCKS); do \
	  $(PYTHON) layout/picture.py build/layout/$$block/$$block.gds doc/figures/$${block}_layout.png || exit 1; \
	done

# model bench at one corner, outside the sign-off run (make model CORNER=ss_cold)
.PHONY: model
CORNER ?= tt
model: layout extracted
	$(SIGNOFF) sim signoff/sopra_delay.toml model --corner $(CORNER)

# the line's model bench at one corner, from the line's configuration (make line-model CORNER=ff_hot)
.PHONY: line-model
line-model: layout extracted
	$(SIGNOFF) sim signoff/sopra_line.toml line_model --corner $(CORNER)

# operating-point and device figures for the design notes, at every corner
.PHONY: characterise
characterise:
	for corner in tt ss_cold ff_hot ss_cold_rc_low ff_hot_rc_high; do \
	  $(SIGNOFF) sim signoff/sopra_delay.toml headroom --corner $$corner --schematic | head -n 1; \
	  $(SIGNOFF) sim signoff/sopra_delay.toml devices --corner $$corner | head -n 1; \
	done

# datasheet inputs that the sign-off run does not leave
# signoff sim exits non-zero when a row is missed, which the schematic does by design, so each
# target checks that every corner printed its figures instead.
CORNERS = tt ss_cold ff_hot ss_cold_rc_low ff_hot_rc_high
PULSE_CORNERS ?= tt ss_cold ff_hot
SIM_JOBS ?= 2
DATASHEET = build/datasheet
comma = ,
empty =
space = $(empty) $(empty)
corner_list = $(subst $(space),$(comma),$(strip $(1)))

.PHONY: datasheet-schematic datasheet-pulse datasheet-extracted

datasheet-schematic:
	rm -rf $(DATASHEET)/schematic $(DATASHEET)/sim/schematic
	mkdir -p $(DATASHEET)/sim
	-$(SIGNOFF) sim signoff/sopra_delay.toml ac --schematic --corner $(call corner_list,$(CORNERS)) \
	  -j $(SIM_JOBS) --out $(DATASHEET)/sim/schematic > $(DATASHEET)/sim/schematic.log
	for corner in $(CORNERS); do \
	  grep "^ac $$corner: gd_lf_code4_ps=" $(DATASHEET)/sim/schematic.log > /dev/null \
	    || { cat $(DATASHEET)/sim/schematic.log; echo "ac --schematic failed at $$corner" >&2; exit 1; }; \
	  mkdir -p $(DATASHEET)/schematic/$$corner; \
	  cp $(DATASHEET)/sim/schematic/spec/ac/$$corner/ac_code*.txt $(DATASHEET)/schematic/$$corner/; \
	  grep "^ac $$corner:" $(DATASHEET)/sim/schematic.log > $(DATASHEET)/schematic/$$corner/figures.txt; \
	done

datasheet-pulse: cosim layout extracted
	rm -rf $(DATASHEET)/pulse $(DATASHEET)/sim/pulse
	mkdir -p $(DATASHEET)/sim
	-$(SIGNOFF) sim signoff/sopra_delay.toml pulse_sweep --corner $(call corner_list,$(PULSE_CORNERS)) \
	  -j $(SIM_JOBS) --out $(DATASHEET)/sim/pulse > $(DATASHEET)/sim/pulse.log
	for corner in $(PULSE_CORNERS); do \
	  grep "^pulse_sweep $$corner: delay_code0_ps=" $(DATASHEET)/sim/pulse.log > /dev/null \
	    || { cat $(DATASHEET)/sim/pulse.log; echo "pulse_sweep failed at $$corner" >&2; exit 1; }; \
	  mkdir -p $(DATASHEET)/pulse/$$corner; \
	  cp $(DATASHEET)/sim/pulse/spec/pulse_sweep/$$corner/pulse_code*.txt $(DATASHEET)/pulse/$$corner/; \
	  grep "^pulse_sweep $$corner:" $(DATASHEET)/sim/pulse.log > $(DATASHEET)/pulse/$$corner/figures.txt; \
	done

# noise figure, insertion loss and compression at code 4, at tt unless RF_CORNERS names more, and
# compression under a continuous sine at tt (8 minutes of one core, the longest part)
RF_CORNERS ?= tt
.PHONY: datasheet-rf
datasheet-rf: cosim layout extracted
	rm -rf $(DATASHEET)/rf $(DATASHEET)/sim/rf $(DATASHEET)/sim/rf_cw
	mkdir -p $(DATASHEET)/sim
	-$(SIGNOFF) sim signoff/sopra_delay.toml noise compression --corner $(call corner_list,$(RF_CORNERS)) \
	  -j $(SIM_JOBS) --out $(DATASHEET)/sim/rf > $(DATASHEET)/sim/rf.log
	-$(SIGNOFF) sim signoff/sopra_delay.toml compression_cw --corner tt \
	  -j 1 --out $(DATASHEET)/sim/rf_cw > $(DATASHEET)/sim/rf_cw.log
	grep "^compression_cw tt: in_p1db_mvpk=" $(DATASHEET)/sim/rf_cw.log > /dev/null \
	  || { cat $(DATASHEET)/sim/rf_cw.log; echo "compression_cw failed at tt" >&2; exit 1; }
	for corner in $(RF_CORNERS); do \
	  for first in "noise $$corner: loss_source_db=" "compression $$corner: in_p1db_mvpk="; do \
	    grep "^$$first" $(DATASHEET)/sim/rf.log > /dev/null \
	      || { cat $(DATASHEET)/sim/rf.log; echo "no figures: $$first" >&2; exit 1; }; \
	  done; \
	  mkdir -p $(DATASHEET)/rf/$$corner; \
	  cp $(DATASHEET)/sim/rf/spec/noise/$$corner/noise_figure.txt \
	    $(DATASHEET)/sim/rf/spec/noise/$$corner/noise_shares.txt \
	    $(DATASHEET)/sim/rf/spec/compression/$$corner/compression.txt $(DATASHEET)/rf/$$corner/; \
	  grep "^noise $$corner:\|^compression $$corner:" $(DATASHEET)/sim/rf.log > $(DATASHEET)/rf/$$corner/figures.txt; \
	done
	mkdir -p $(DATASHEET)/rf/tt
	cp $(DATASHEET)/sim/rf_cw/spec/compression_cw/tt/compression.txt $(DATASHEET)/rf/tt/compression_cw.txt
	grep "^compression_cw tt:" $(DATASHEET)/sim/rf_cw.log >> $(DATASHEET)/rf/tt/figures.txt
	cat $(DATASHEET)/rf/*/figures.txt

# the line's noise at taps 1 and 4 and its compression at tap 4, at tt, outside CI (the
# continuous sine takes about half an hour of one core)
.PHONY: datasheet-line-rf
datasheet-line-rf: cosim layout extracted
	rm -rf $(DATASHEET)/line_rf
	mkdir -p $(DATASHEET)/line_rf
	-$(SIGNOFF) sim signoff/sopra_line.toml line_noise line_compression line_compression_cw --corner tt \
	  -j $(SIM_JOBS) --out $(DATASHEET)/line_rf/run > $(DATASHEET)/line_rf/run.log
	for first in "line_noise tt: " "line_compression tt: in_p1db_mvpk=" "line_compression_cw tt: in_p1db_mvpk="; do \
	  grep "^$$first" $(DATASHEET)/line_rf/run.log > /dev/null \
	    || { cat $(DATASHEET)/line_rf/run.log; echo "no figures: $$first" >&2; exit 1; }; \
	done
	grep "^line_" $(DATASHEET)/line_rf/run.log

# The benches behind the curves, run by signoff sim into a folder laid out as the sign-off
# run's, for redrawing while designing: make datasheet-extracted figures RUN=$(DATASHEET)/run/spec
datasheet-extracted: cosim layout extracted
	rm -rf $(DATASHEET)/run
	mkdir -p $(DATASHEET)
	-$(SIGNOFF) sim signoff/sopra_delay.toml ac psrr pulse model --corner $(call corner_list,$(CORNERS)) \
	  -j $(SIM_JOBS) --out $(DATASHEET)/run > $(DATASHEET)/run.log
	for corner in $(CORNERS); do \
	  for first in "ac $$corner: gd_lf_code4_ps=" "psrr $$corner mismatch: psrr_min_db=" \
	      "pulse $$corner: delay_ps=" "model $$corner: delay_err_pct="; do \
	    grep "^$$first" $(DATASHEET)/run.log > /dev/null \
	      || { cat $(DATASHEET)/run.log; echo "no figures: $$first" >&2; exit 1; }; \
	  done; \
	done

# wakeup bench with a 2 us record on the ten mismatch seeds at tt, outside CI (17 to 28 minutes of
# one core a seed); every seed gets a row of build/wakeup_long/table.md, failed ones too
WAKE_LONG = build/wakeup_long
WAKE_LONG_NS ?= 2000
WAKE_LONG_SAMPLES ?= 10
.PHONY: wakeup-long
wakeup-long: cosim layout extracted
	rm -rf $(WAKE_LONG)
	mkdir -p $(WAKE_LONG)
	-$(SIGNOFF) sim signoff/sopra_delay.toml wakeup --corner tt --samples $(WAKE_LONG_SAMPLES) \
	  -D wake_record_ns=$(WAKE_LONG_NS) -j $(SIM_JOBS) --out $(WAKE_LONG)/run > $(WAKE_LONG)/run.log
	$(PYTHON) measure/wake_table.py $(WAKE_LONG)/run/spec/wakeup --samples $(WAKE_LONG_SAMPLES) \
	  --out $(WAKE_LONG)/table.md

# the line's wake-up on the ten mismatch seeds at tt, 600 ns records, outside CI; every seed
# gets a row of build/line_wakeup_seeds/table.md, failed ones too
LINE_WAKE = build/line_wakeup_seeds
LINE_WAKE_SAMPLES ?= 10
.PHONY: line-wakeup-seeds
line-wakeup-seeds: cosim layout extracted
	rm -rf $(LINE_WAKE)
	mkdir -p $(LINE_WAKE)
	-$(SIGNOFF) sim signoff/sopra_line.toml line_wakeup --corner tt --samples $(LINE_WAKE_SAMPLES) \
	  -j $(SIM_JOBS) --out $(LINE_WAKE)/run > $(LINE_WAKE)/run.log
	$(PYTHON) measure/wake_table.py $(LINE_WAKE)/run/spec/line_wakeup --samples $(LINE_WAKE_SAMPLES) \
	  --out $(LINE_WAKE)/table.md

# psrr and delay4 on 100 mismatch samples at tt and ss_cold_rc_low, outside CI; the table
# counts the samples under each limit and lists any sample that printed nothing
YIELD = build/yield
YIELD_SAMPLES ?= 100
.PHONY: yield
yield: cosim layout extracted
	rm -rf $(YIELD)
	mkdir -p $(YIELD)
	-$(SIGNOFF) sim signoff/sopra_delay.toml psrr delay4 --corner tt,ss_cold_rc_low --samples $(YIELD_SAMPLES) \
	  -j $(SIM_JOBS) --out $(YIELD)/run > $(YIELD)/run.log
	$(PYTHON) measure/yield_table.py $(YIELD)/run/spec --samples $(YIELD_SAMPLES) --out $(YIELD)/table.md

# the line driver's stage and loop benches at the five corners, outside CI
LINE_DRIVER = build/line_driver
.PHONY: line-driver
line-driver: layout extracted
	rm -rf $(LINE_DRIVER)
	mkdir -p $(LINE_DRIVER)
	$(SIGNOFF) sim signoff/sopra_line.toml line_stage line_driver_loop --corner $(call corner_list,$(CORNERS)) \
	  -j $(SIM_JOBS) --out $(LINE_DRIVER)/run | tee $(LINE_DRIVER)/run.log

# the line's datasheet curves from its sign-off run
LINE_RUN ?= build/signoff/sopra_line/spec
.PHONY: line-figures
line-figures:
	$(PYTHON) doc/line_plots.py --run $(LINE_RUN) --out doc/figures

# datasheet curves from a sign-off run and the folders above
RUN ?= build/signoff/sopra_delay/spec
.PHONY: figures
figures:
	$(PYTHON) doc/plots.py --run $(RUN) --datasheet $(DATASHEET) --out doc/figures
