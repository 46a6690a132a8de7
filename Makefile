# =============================================================
# Makefile  DIEM build, benches and sign-off
# =============================================================
CONFIG    := signoff/diem.toml
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SCHEDULES := macro_rw modes supply_current read_path model_read
GENERATED := spice/diem_array.spice spice/diem.spice bench/checkerboard.ic \
             bench/checkerboard_inverse.ic $(SCHEDULES:%=bench/%.stim)

.PHONY: all generated check-generated pytest signoff test clean layout layout-plot power-split crossings plots \
        model-corners sim-cost

all: generated layout
	signoff sim $(CONFIG) macro_rw --corner tt

# -------------------------------------------------------------
# Generated netlists and sources
# -------------------------------------------------------------
generated: $(GENERATED)

spice/diem_array.spice: scripts/gen_array.tcl
	tclsh $<

spice/diem.spice: scripts/gen_top.tcl
	tclsh $<

bench/checkerboard.ic bench/checkerboard_inverse.ic: scripts/gen_init.tcl
	tclsh $<

bench/%.stim: bench/%.sched diem/schedule.py
	python3 -m diem.schedule $< $@

# The committed copies must be what the generators give.
check-generated:
	tclsh scripts/gen_array.tcl
	tclsh scripts/gen_top.tcl
	tclsh scripts/gen_init.tcl
	for name in $(SCHEDULES); do python3 -m diem.schedule bench/$$name.sched bench/$$name.stim; done
	git diff --exit-code -- $(GENERATED)

# -------------------------------------------------------------
# Tests and sign-off
# -------------------------------------------------------------
pytest:
	python3 -m pytest -q tests

# Every configuration is run whole, and the target fails if any fails.
signoff: generated layout
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

test: check-generated pytest signoff

clean:
	rm -rf build

# ngspice time, time points and memory of each bench of the last sign-off
# run of every configuration
sim-cost:
	tclsh scripts/sim_cost.tcl $(CONFIGS:signoff/%.toml=build/signoff/%)

# -------------------------------------------------------------
# Drawn array
# -------------------------------------------------------------
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/diem_array.gds

# Magic exits 0 after a script error, so the GDS must exist afterwards.
build/layout/diem_array.gds: layout/diem_array.tcl spice/diem_bitcell.spice
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@

layout-plot: doc/diem_array.png

doc/diem_array.png: build/layout/diem_array.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

# -------------------------------------------------------------
# Design figures outside sign-off
# -------------------------------------------------------------
build/extracted/diem_array.spice: build/layout/diem_array.gds spice/diem_array.spice
	signoff extract signoff/diem_array.toml diem_array

power-split: generated build/extracted/diem_array.spice
	tclsh scripts/power_split.tcl

# Each block's shortest bench once at the crossings of bench/crossings.toml.
# The tables land in build/crossings and are recorded in doc/crossings.rst.
CROSSINGS       := ss_cold_high,ff_hot_low,ff_cold_high,ss_passives_low,ff_passives_high
CROSSING_BENCHES := snm write_margin disturb precharge decoder write_driver sa_resolve \
                    delay_chain read_path standby

crossings: generated layout
	status=0; \
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --samples 0 \
	    --corner $(CROSSINGS) --out build/crossings/diem || status=1; \
	signoff sim bench/crossings_array.toml array_split \
	    --corner ss_cold_high,ff_hot_low,ss_passives_low --out build/crossings/diem_array || status=1; \
	exit $$status

# The model's parameters, access, split and current at every corner, with
# the transistor access of the same run beside them.
model-corners: generated layout
	signoff sim $(CONFIG) model_access --corner tt,ss,ff,sf,fs -j 2 --out build/model-corners

# Datasheet curves in doc, from runs in build/plots (needs matplotlib).
plots: generated layout
	python3 scripts/plots.py
