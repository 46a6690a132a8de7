# =============================================================
# Makefile  DIEM build, benches and sign-off
# =============================================================
CONFIG    := signoff/diem.toml
SCHEDULES := macro_rw modes supply_current
GENERATED := spice/diem_array.spice spice/diem.spice bench/checkerboard.ic \
             bench/checkerboard_inverse.ic $(SCHEDULES:%=bench/%.stim)

.PHONY: all generated check-generated pytest signoff test clean

all: generated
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

signoff: generated
	signoff run $(CONFIG)

test: check-generated pytest signoff

clean:
	rm -rf build
