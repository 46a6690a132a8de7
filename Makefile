# =============================================================
# Makefile  DIEM build, benches and sign-off
# =============================================================
CONFIG    := signoff/diem.toml
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SCHEDULES := macro_rw modes supply_current read_path model_read macro16_rw modes16 supply16 \
             retention16 retention16_wake read_slice16 write_path write_slice16
GENERATED := spice/diem_array.spice spice/diem_wordlines.spice spice/diem.spice bench/checkerboard.ic \
             bench/checkerboard_inverse.ic spice/diem16_array.spice spice/diem16.spice \
             bench/checkerboard16.ic bench/checkerboard16_inverse.ic \
             spice/diem16_column.spice spice/diem16_wordlines.spice spice/diem16_slice.spice \
             bench/checkerboard16_column.ic bench/checkerboard16_column_inverse.ic \
             $(SCHEDULES:%=bench/%.stim)

.PHONY: all generated check-generated pytest signoff test clean layout layout-plot wire-cap power-split energy-floor crossings plots \
        model-corners sim-cost standby-late kit-cells

all: generated layout kit-cells
	signoff sim $(CONFIG) macro_rw --corner tt

# -------------------------------------------------------------
# Generated netlists and sources
# -------------------------------------------------------------
generated: $(GENERATED)

spice/diem_array.spice: scripts/gen_array.tcl spice/diem_bitcell.spice
	tclsh $< diem_array 8 8 vdd

spice/diem_wordlines.spice: scripts/gen_array.tcl spice/diem_bitcell.spice
	tclsh $< diem_wordlines 8 8 vdd lumped

spice/diem16_array.spice: scripts/gen_array.tcl spice/diem_bitcell.spice
	tclsh $< diem16_array 16 16 vdda

spice/diem16_column.spice: scripts/gen_array.tcl spice/diem_bitcell.spice
	tclsh $< diem16_column 16 1 vdda bare

spice/diem16_wordlines.spice: scripts/gen_array.tcl spice/diem_bitcell.spice
	tclsh $< diem16_wordlines 16 16 vdda lumped

spice/diem.spice: scripts/gen_top.tcl
	tclsh $< diem 8 8 3

spice/diem16.spice: scripts/gen_top.tcl
	tclsh $< diem16 16 16 4 header

spice/diem16_slice.spice: scripts/gen_top.tcl
	tclsh $< diem16_slice 16 16 4 header slice diem16

bench/checkerboard.ic bench/checkerboard_inverse.ic: scripts/gen_init.tcl
	tclsh $< 8 8

bench/checkerboard16.ic bench/checkerboard16_inverse.ic: scripts/gen_init.tcl
	tclsh $< 16 16 16

bench/checkerboard16_column.ic bench/checkerboard16_column_inverse.ic: scripts/gen_init.tcl
	tclsh $< 16 1 16_column

bench/%.stim: bench/%.sched diem/schedule.py
	python3 -m diem.schedule $< $@

# The committed copies must be what the generators give.
check-generated:
	tclsh scripts/gen_array.tcl diem_array 8 8 vdd
	tclsh scripts/gen_array.tcl diem_wordlines 8 8 vdd lumped
	tclsh scripts/gen_array.tcl diem16_array 16 16 vdda
	tclsh scripts/gen_array.tcl diem16_column 16 1 vdda bare
	tclsh scripts/gen_array.tcl diem16_wordlines 16 16 vdda lumped
	tclsh scripts/gen_top.tcl diem 8 8 3
	tclsh scripts/gen_top.tcl diem16 16 16 4 header
	tclsh scripts/gen_top.tcl diem16_slice 16 16 4 header slice diem16
	tclsh scripts/gen_init.tcl 8 8
	tclsh scripts/gen_init.tcl 16 16 16
	tclsh scripts/gen_init.tcl 16 1 16_column
	for name in $(SCHEDULES); do python3 -m diem.schedule bench/$$name.sched bench/$$name.stim; done
	git diff --exit-code -- $(GENERATED)

# -------------------------------------------------------------
# Tests and sign-off
# -------------------------------------------------------------
pytest:
	python3 -m pytest -q tests

# Every configuration is run whole, and the target fails if any fails.
# DIEM16 runs beside the others so that no core idles while its long
# whole-variant runs finish. Its runs peak near 2.9 GB and DIEM's near
# 1.3 GB, so five DIEM16 runs and three of the others hold at most about
# 19 GB together. A machine with fewer cores keeps the same split. Each
# lane's output is printed whole when the lane ends. bist_flow runs the
# OpenROAD flow's own make, which must not inherit this make's parallel
# jobs and -k, so the lanes clear MAKEFLAGS (design note 8.4).
CORES       := $(shell nproc)
JOBS_diem16 := $(shell n=$$(( $(CORES) * 5 / 8 )); [ $$n -lt 1 ] && n=1; echo $$n)
JOBS_rest   := $(shell n=$$(( $(CORES) - $(JOBS_diem16) )); [ $$n -lt 1 ] && n=1; [ $$n -gt 3 ] && n=3; echo $$n)
REST        := $(filter signoff/diem_array.toml signoff/diem16_array.toml,$(CONFIGS)) \
               $(filter-out signoff/diem16.toml signoff/diem_array.toml signoff/diem16_array.toml,$(CONFIGS))

.PHONY: signoff-diem16 signoff-rest

signoff: generated layout kit-cells
	$(MAKE) --no-print-directory --output-sync=target -k -j 2 signoff-diem16 signoff-rest

signoff-diem16:
	MAKEFLAGS= signoff run signoff/diem16.toml -j $(JOBS_diem16)

signoff-rest:
	status=0; \
	for config in $(REST); do \
	  MAKEFLAGS= signoff run $$config -j $(JOBS_rest) || status=1; \
	done; \
	exit $$status

test: check-generated pytest signoff

clean:
	rm -rf build

# ngspice time, time points and memory of each bench of the last sign-off
# run of every configuration
sim-cost:
	tclsh scripts/sim_cost.tcl $(CONFIGS:signoff/%.toml=build/signoff/%)

# -------------------------------------------------------------
# Drawn arrays
# -------------------------------------------------------------
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

LAYOUTS    := build/layout/diem_array.gds build/layout/diem16_array.gds

layout: $(LAYOUTS)

# Magic exits 0 after a script error, so the GDS must exist afterwards.
# Both arrays write the same diem_cell.mag, whose content is the same.
build/layout/diem_array.gds: layout/diem_array.tcl spice/diem_bitcell.spice
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< diem_array 8 8 vdd </dev/null
	test -s $@

build/layout/diem16_array.gds: layout/diem_array.tcl spice/diem_bitcell.spice
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< diem16_array 16 16 vdda </dev/null
	test -s $@

layout-plot: doc/diem_array.png doc/diem16_array.png

# Capacitance per micrometre of the periphery's planned wires, which the
# blocks' wire estimates use. Magic exits 0 after a script error.
wire-cap:
	rm -f build/wire_cap/wire_cap.txt
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wire_cap.tcl </dev/null
	test -s build/wire_cap/wire_cap.txt
	cat build/wire_cap/wire_cap.txt

doc/%_array.png: build/layout/%_array.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

# -------------------------------------------------------------
# Kit standard cells
# -------------------------------------------------------------
# Every kit cell that a netlist or bench places is extracted in Magic from
# the kit's own layout (junction areas and internal wiring, capacitance
# only). Each instance ties the cell's bodies to its rails, so the
# capacitors to a body pin join those to its rail, which takes about
# half of the capacitors out of every run. Every configuration includes
# the netlists of build/kit ahead of the kit's plain ones.
KIT_CELLS     := $(sort $(shell grep -ohE 'sky130_fd_sc_hd__[a-z0-9_]+' spice/*.spice bench/*.sp bench/*.spice model/*.sp))
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
KIT_NETLISTS  := $(KIT_CELLS:%=build/kit/%.spice)

kit-cells: $(KIT_NETLISTS)

$(KIT_EXTRACTED) &:
	signoff extract signoff/diem.toml $(KIT_CELLS)

build/kit/%.spice: build/extracted/%.spice diem/kit_cells.py
	@mkdir -p build/kit
	python3 -m diem.kit_cells $< $@

# -------------------------------------------------------------
# Design figures outside sign-off
# -------------------------------------------------------------
build/extracted/diem_array.spice: build/layout/diem_array.gds spice/diem_array.spice
	signoff extract signoff/diem_array.toml diem_array

power-split: generated build/extracted/diem_array.spice kit-cells
	tclsh scripts/power_split.tcl

# Needs build/power from power-split. Its own run of the supply deck saves
# every node and takes a few minutes.
energy-floor:
	/usr/bin/python3 scripts/energy_floor.py

# Each block's shortest bench once at the crossings of bench/crossings.toml,
# and DIEM16's block benches and slice at the same crossings. DIEM16's
# whole-variant benches take 20 to 40 minutes a run and stay out. The
# tables land in build/crossings and are recorded in doc/crossings.rst.
CROSSINGS          := ss_cold_high,ff_hot_low,ff_cold_high,ss_passives_low,ff_passives_high
CROSSING_BENCHES   := snm write_margin disturb precharge decoder write_driver sa_resolve \
                      delay_chain read_path standby
CROSSING_BENCHES16 := decoder16 precharge16 write_driver16 sa_resolve16 read_slice16 header

crossings: generated layout kit-cells
	status=0; \
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --samples 0 \
	    --corner $(CROSSINGS) --out build/crossings/diem || status=1; \
	signoff sim bench/crossings_array.toml array_split \
	    --corner ss_cold_high,ff_hot_low,ss_passives_low --out build/crossings/diem_array || status=1; \
	signoff sim bench/crossings16.toml $(CROSSING_BENCHES16) --samples 0 -j 2 \
	    --corner $(CROSSINGS) --out build/crossings/diem16 || status=1; \
	exit $$status

# The model's parameters, access, split and current at every corner, with
# the transistor access of the same run beside them.
model-corners: generated layout kit-cells
	signoff sim $(CONFIG) model_access --corner tt,ss,ff,sf,fs -j 2 --out build/model-corners

# Standby current averaged from 5 us to 6 us, at tt (27 C and 85 C) and ff.
standby-late: generated layout kit-cells
	signoff sim bench/standby_late.toml standby_late --corner tt --at temp=27,85 -j 2 --out build/standby-late/tt
	signoff sim bench/standby_late.toml standby_late --corner ff -j 1 --out build/standby-late/ff

# Datasheet curves in doc, from runs in build/plots (needs matplotlib).
plots: generated layout kit-cells
	python3 scripts/plots.py
