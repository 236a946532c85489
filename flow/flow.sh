#!/bin/sh
set -eu

work=build/flow
results=results/sky130hd/husdiv_mc/base
reports=reports/sky130hd/husdiv_mc/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
start=$(date +%s)

rm -rf $work
mkdir -p $work
cd $work

# FLOW AND DRC
orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=../../flow/config.mk WORK_HOME=. NUM_CORES=2 "$@" \
        >>flow.log 2>&1 || { tail -40 flow.log; echo "flow: make $* failed" >&2; exit 1; }
}
orfs
orfs drc

# FINAL TIMING
# each corner alone, so that no latency of one corner mixes with the other's
cat >sta.tcl <<TCL
read_db $results/6_final.odb
read_liberty \$::env(CORNER_LIBERTY)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
report_checks -path_delay min_max -group_path_count 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
# the MC pin's own window: its arrival on the path to the flip-flop and that path's slack, read by
# flow/figures.py as the setup and hold that the register needs at the pin against OUT rising
foreach kind {max min} {
    set ends [find_timing_paths -from [get_ports MC] -path_delay \$kind]
    if {[llength \$ends] != 1} { error "MC: [llength \$ends] \$kind paths" }
    set end [lindex \$ends 0]
    set pin [lindex [get_property \$end points] 0]
    puts [format "mc_pin %s arrival %.4f slack %.4f period %.4f" \$kind [get_property \$pin arrival] \
        [get_property \$end slack] [get_property [get_clocks out] period]]
}
TCL

for corner in ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95; do
    CORNER_LIBERTY=$liberty/sky130_fd_sc_hd__$corner.lib \
        openroad -exit -no_init -threads 1 sta.tcl >sta-$corner.log 2>&1 || { tail -20 sta-$corner.log; exit 1; }
done

echo "flow wall time: $(( $(date +%s) - start )) s"
python3 ../../flow/figures.py .
