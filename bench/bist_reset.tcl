# =============================================================
# bist_reset.tcl  Icarus reset test of the March C- engine
# =============================================================
set root [file normalize [file join [file dirname [info script]] ..]]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work /tmp/bist_reset
}
file mkdir $work
cd $work

proc fail {message} {
    puts stderr "bist_reset: $message"
    exit 1
}

# -------------------------------------------------------------
# Compile
# -------------------------------------------------------------
set sources [list $root/rtl/diem_bist.sv $root/bench/bist_reset_tb.sv]

if {[catch {exec iverilog -g2012 -Wall -s bist_reset_tb -o bist_reset.vvp {*}$sources >& compile.log}]} {
    fail "iverilog failed, see $work/compile.log"
}

# -------------------------------------------------------------
# Run
# -------------------------------------------------------------
if {[catch {exec vvp -n bist_reset.vvp >& run.log}]} {
    fail "vvp failed, see $work/run.log"
}

set file [open run.log]
set log [read $file]
close $file

if {![regexp {result: samples (\d+), bits (\d+), unknown (\d+)} $log -> samples bits unknown] || $samples == 0} {
    fail "no result in $work/run.log"
}

puts "unknown_outputs = $unknown"
