CONFIG := signoff/linebuf.toml
CORNER := tt

.PHONY: test sim sim-hp signoff layout netlist layout-picture plots datasheet-plots

# unit tests of the product's measurements and trim search
test:
	python3 -m pytest -q tests

# the whole buffer at one corner: power-up, pump start, idle and a 100 kHz tone
sim: layout netlist
	signoff sim $(CONFIG) system --corner $(CORNER)

signoff: layout netlist
	signoff run $(CONFIG)

# the headphone driver's schematic at one corner: power-up, pump start, the mute's release, idle and a
# 100 kHz tone into 32 Ohm
HP_CONFIG := signoff/linebuf_hp.toml

sim-hp:
	signoff sim $(HP_CONFIG) hp_system --corner $(CORNER)

# Drawn layouts: the core's script sources the scripts of its blocks, and the macro's script sources
# the core's and the other blocks' scripts, so each GDS holds its blocks. Run alone, a block's script
# writes its own GDS (make build/layout/linebuf_pump.gds writes the clock driver's too).
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/linebuf_core.gds build/layout/linebuf.gds build/layout/linebuf.lef

# Magic leaves with status 0 after an error in the script, so the old GDS goes first and a missing
# one fails. A feedback entry (a CIF error such as parent and child disagreeing on a layer) fails too.
build/layout/%.gds: layout/%.tcl
	rm -f $@ build/layout/$*.lef
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	grep -E "^[a-z_]+: [0-9.]+ x [0-9.]+ um" build/layout/$*.log || true
	test -s $@ || { tail -20 build/layout/$*.log; echo "Magic wrote no $@"; exit 1; }
	! grep -E "problems? occurred" build/layout/$*.log

build/layout/%.png: build/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# The buffer's benches simulate the macro's extraction with its parallel fingers merged. signoff extract
# exits 0 when it fails, so the old netlist goes first and a missing one fails.
netlist: build/layout/linebuf_merged.spice

build/layout/linebuf_merged.spice: build/layout/linebuf.gds linebuf/merge.py
	rm -f build/extracted/linebuf.spice $@
	signoff extract signoff/linebuf_macro.toml linebuf
	test -s build/extracted/linebuf.spice
	python3 -m linebuf.merge build/extracted/linebuf.spice $@

# the committed pictures of the core and the macro
layout-picture: build/layout/linebuf_core.png build/layout/linebuf.png
	cp build/layout/linebuf_core.png doc/linebuf_core.png
	cp build/layout/linebuf.png doc/linebuf.png

build/layout/linebuf_core.gds: layout/linebuf_pump.tcl layout/linebuf_input.tcl

build/layout/linebuf.gds: $(wildcard layout/*.tcl)

# The macro's script writes its LEF beside its GDS.
build/layout/linebuf.lef: build/layout/linebuf.gds
	test -s $@

# the datasheet's curves, from the bench folders of the last signoff run of the buffer
plots:
	python3 doc/plots.py build/signoff/linebuf/spec build/plots

datasheet-plots: plots
	cp build/plots/*.png doc/

# Records outside CI: power-up cases, mismatch, the crossings and the tail ammeter
# The benches they need are not in the sign-off configuration, so we run them in a copy of the
# committed project with the entries below appended to the copy's configuration.

RECORDS := build/records
RECORDS_CORNERS := tt,fast
JOBS := 4

define RECORDS_BENCHES

[[bench]]
name = "powerup"
command = "python3 benches/powerup.py"
cell = ["linebuf"]
minutes = 30

[[bench]]
name = "trimdac_mm"
command = "python3 benches/trimdac.py"
cell = ["linebuf"]
minutes = 20

[[bench]]
name = "tail_ammeter"
command = "python3 benches/tail_ammeter.py"
cell = ["linebuf"]
minutes = 20

[[bench]]
name = "system_mm"
command = "python3 benches/system.py"
cell = ["linebuf"]
minutes = 60

[[bench]]
name = "stability_mm"
command = "python3 benches/stability.py"
cell = ["linebuf"]
minutes = 30

[[bench]]
name = "drift"
command = "python3 benches/drift.py"
cell = ["linebuf"]
minutes = 30

[[spec]]
name = "offset_drift_planted"
figure = "drift.drift_uv_per_c"
max = 3
unit = "uV/C"
samples = 8
stretch = true
about = "Post-trim offset drift, -40 C to 85 C, code held from 27 C, worst of planted pair offsets of 2 and 4 mV of either sign"

[[spec]]
name = "trim_step_mismatch"
figure = "trimdac_mm.step_mv"
max = 0.6
unit = "mV"
samples = 8
at = {temp = 27}
about = "Largest adjacent trim step, fixed-seed mismatch, 27 C"

[[spec]]
name = "trim_range_mismatch"
figure = "trimdac_mm.range_mv"
min = 8
unit = "mV"
samples = 8
at = {temp = 27}
about = "Trim range, fixed-seed mismatch, 27 C"

[[spec]]
name = "iq_mismatch"
figure = "system_mm.iq_ma"
max = 0.6
unit = "mA"
samples = 8
about = "Quiescent current, fixed-seed mismatch"

[[spec]]
name = "headroom_mismatch"
figure = "system_mm.headroom_v"
min = 1.3
unit = "V"
samples = 8
about = "Vddx above Vdd, fixed-seed mismatch"

[[bench]]
name = "profile"
command = "python3 benches/profile.py"
cell = ["linebuf"]
minutes = 20

[[bench]]
name = "merged_pair"
deck = "benches/merged_pair.spice"
minutes = 5

[[spec]]
name = "merged_pair_separate"
figure = "merged_pair.separate_mismatch_pct"
unit = "%"
samples = 100
statistic = "sigma"
stretch = true
about = "Current mismatch of the pair's two sides, twenty fingers each, one sigma"

[[spec]]
name = "merged_pair_merged"
figure = "merged_pair.merged_mismatch_pct"
unit = "%"
samples = 100
statistic = "sigma"
stretch = true
about = "Current mismatch of the pair's two sides, each one device with m = 20 and mult = 20, one sigma"

[[spec]]
name = "merged_pair_unscaled"
figure = "merged_pair.unscaled_mismatch_pct"
unit = "%"
samples = 100
statistic = "sigma"
stretch = true
about = "Current mismatch of the pair's two sides, each one device with m = 20 alone, one sigma"

[[spec]]
name = "phase_margin_mismatch"
figure = "stability_mm.phase_margin_deg_mid"
min = 55
unit = "deg"
samples = 8
about = "Phase margin with the input at mid-supply, fixed-seed mismatch"
endef
export RECORDS_BENCHES

# The crossings of the specification's ranges that the three sign-off corners do not reach. They are
# corners of the records copy only, because the locked file alone sets the sign-off corners.

define CROSSING_CORNERS

[[corner]]
name = "cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "hot_low"
process = "ff"
vdd = 1.62
temp = 85

[[corner]]
name = "hot_low_rc_high"
process = "ff"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "cold_rc_low"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.62
temp = -40

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.98
temp = 85

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.62
temp = -40

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.98
temp = 85
endef
export CROSSING_CORNERS

CROSSINGS := cold,hot_low,hot_low_rc_high,cold_rc_low,sf_cold,sf_hot,fs_cold,fs_hot

.PHONY: powerup mismatch crossings tail-ammeter drift merged-pair profile

# Each record runs in its own copy of the last commit, with the entries above appended and the layouts
# built, so that records can run side by side.
define records_copy
	rm -rf $(RECORDS)/$(1)
	mkdir -p $(RECORDS)/$(1)
	git archive HEAD | tar -xf - -C $(RECORDS)/$(1)
	printf '%s\n' "$$RECORDS_BENCHES" >> $(RECORDS)/$(1)/$(CONFIG)
	printf '%s\n' "$$CROSSING_CORNERS" >> $(RECORDS)/$(1)/$(CONFIG)
	$(MAKE) -C $(RECORDS)/$(1) layout netlist
endef

# clock on time, 20 us late and stopped, then the bias 10 us late, then the two end codes
powerup:
	$(call records_copy,powerup)
	cd $(RECORDS)/powerup && signoff sim $(CONFIG) powerup --corner $(RECORDS_CORNERS) \
		--at clock_delay=2.5e-6,22.5e-6,1 -j $(JOBS) --out build/powerup_clock
	cd $(RECORDS)/powerup && signoff sim $(CONFIG) powerup --corner $(RECORDS_CORNERS) \
		--at bias_delay=10e-6 -j $(JOBS) --out build/powerup_bias
	cd $(RECORDS)/powerup && signoff sim $(CONFIG) powerup --corner $(RECORDS_CORNERS) \
		--at code=0,31 -j $(JOBS) --out build/powerup_code

# trim step and range, quiescent current, Vddx headroom and the mid-supply phase margin over the eight
# fixed-seed mismatch samples of the sign-off rows
mismatch:
	$(call records_copy,mismatch)
	cd $(RECORDS)/mismatch && signoff sim $(CONFIG) trimdac_mm system_mm stability_mm --corner tt \
		--samples 8 -j $(JOBS) --out build/mismatch

# post-trim drift against planted pair offsets of 2 and 4 mV of either sign, over the eight samples
drift:
	$(call records_copy,drift)
	cd $(RECORDS)/drift && signoff sim $(CONFIG) drift --corner tt --samples 8 -j $(JOBS) --out build/drift

# each block's shortest bench at the crossings, and the transfer for the deviation beside the loop gain
crossings:
	$(call records_copy,crossings)
	cd $(RECORDS)/crossings && signoff sim $(CONFIG) pump input_op output_op trimdac stability tail system transfer \
		--corner $(CROSSINGS) -j $(JOBS) --out build/crossings

# the input pair's mismatch drawn as fingers, merged as the simulated netlist merges them, and merged
# without the kit's mult, over a hundred fixed-seed samples
merged-pair:
	$(call records_copy,merged_pair)
	cd $(RECORDS)/merged_pair && signoff sim $(CONFIG) merged_pair --corner tt --samples 100 -j $(JOBS) \
		--out build/merged_pair

# solver times of an 8 us power-up at tt on Magic's extraction and on the merged netlist, with and
# without KLU
profile:
	$(call records_copy,profile)
	cd $(RECORDS)/profile && signoff sim $(CONFIG) profile --corner tt --out build/profile

# the tail bench's finger sum against an ammeter in the tail, on the schematic
tail-ammeter:
	$(call records_copy,tail_ammeter)
	cd $(RECORDS)/tail_ammeter && signoff sim $(CONFIG) tail_ammeter --corner tt,slow,fast --schematic -j 3 \
		--out build/tail_ammeter
