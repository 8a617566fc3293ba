# Runs kat_decode through OpenROAD-flow-scripts on ihp-sg13g2 in build/flow, checks the layout with the
# kit's KLayout deck, times it alone at the slow and at the fast corner, and prints
#   violations = N   routing (detailed router), antenna and the kit's DRC errors, density rules aside
#   slack_ns = X     worst setup or hold slack over slow and fast, with the SDC's 5 % derates
# tclsh flow/run.tcl      (exit 1 if a tool is missing, a step fails or a figure can't be read)
set root  [file normalize [file join [file dirname [info script]] ..]]
set flowh [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set pdk   [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set out   $root/build/flow
set res   $out/results/ihp-sg13g2/kat_decode/base
set logs  $out/logs/ihp-sg13g2/kat_decode/base
set libs  $flowh/platforms/ihp-sg13g2/lib

proc fail {msg} { puts stderr "flow failed: $msg"; exit 1 }
proc slurp {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }
proc run {log args} {
    if {[catch {exec {*}$args >& $log} err]} {
        if {[lindex $::errorCode 0] in {CHILDSTATUS POSIX CHILDKILLED}} { fail "[lindex $args 0] failed, see $log" }
    }
}

foreach tool {make yosys openroad klayout python3} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}
if {![file exists $flowh/Makefile]} { fail "no OpenROAD-flow-scripts in $flowh" }
set drc $pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
if {![file exists $drc]} { fail "no $drc" }

# Under signoff: the kat_decode that signoff simulates ($SIGNOFF_NETLIST) must have the ports of the design laid
# out here, so that these figures are of that circuit.
if {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
    set want "VDDD VSS RST_N CODE\[3\] CODE\[2\] CODE\[1\] CODE\[0\]"
    for {set i 15} {$i >= 0} {incr i -1} { append want " SEL\[$i\]" }
    # signoff may hand over a file that only includes the netlist
    set text [slurp $::env(SIGNOFF_NETLIST)]
    foreach {line path} [regexp -all -inline -line {^\.include\s+"?([^"\s]+)"?\s*$} $text] {
        if {![file isfile $path]} { fail "$::env(SIGNOFF_NETLIST) includes $path, which does not exist" }
        append text \n [slurp $path]
    }
    set text [string map {"\n+" " "} $text]
    if {![regexp -nocase -line {^\.subckt\s+kat_decode\s+(.*)$} $text -> ports]} { fail "no kat_decode in $::env(SIGNOFF_NETLIST)" }
    if {[string toupper [join $ports]] ne $want} { fail "kat_decode in $::env(SIGNOFF_NETLIST) has ports '$ports', not '$want'" }
}

set t0 [clock seconds]
# A fresh run each time: the flow's own dependencies don't cover every input.
file delete -force $out
file mkdir $out
set ::env(TMPDIR) /tmp
set ncores [string trim [exec nproc]]
run $out/make.log make -C $out -f $flowh/Makefile DESIGN_CONFIG=$root/flow/config.mk \
    FLOW_ROOT=$root WORK_HOME=$out NUM_CORES=$ncores finish
foreach f {6_final.odb 6_final.gds 6_final.spef} {
    if {![file exists $res/$f]} { fail "the flow left no $f" }
}
set t1 [clock seconds]

# Routing: the detailed router's last count, and antenna violations after repair.
if {![regexp {Number of violations = (\d+)\.\s*$} [string trimright [slurp $logs/5_2_route.log]] -> drt]} {
    set m [regexp -all -inline {Number of violations = (\d+)} [slurp $logs/5_2_route.log]]
    if {![llength $m]} { fail "no violation count in $logs/5_2_route.log" }
    set drt [lindex $m end]
}
set m [regexp -all -inline {Found (\d+) net violations} [slurp $logs/5_2_route.log]]
if {![llength $m]} { fail "no antenna count in $logs/5_2_route.log" }
set ant [lindex $m end]

# The kit's full DRC deck, with antenna rules, without the density rules: those hold for a finished chip,
# with its fill, not for one small block.
run $out/kit_drc.log python3 $drc --path=$res/6_final.gds --topcell=kat_decode --run_dir=$out/kit_drc \
    --mp=$ncores --no_density --antenna
if {![regexp {Number of DRC errors for maximum rule set: (\d+)} [slurp $out/kit_drc.log] -> kdrc]} {
    fail "no DRC count in $out/kit_drc.log"
}
set t2 [clock seconds]

# Timing, one corner at a time (as sign-off does), on the flow's extracted parasitics.
set slacks {}
foreach {corner lib} [list slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib] {
    set fh [open $out/sta_$corner.tcl w]
    puts $fh "read_db $res/6_final.odb"
    puts $fh "read_liberty $lib"
    puts $fh "read_sdc $root/flow/constraint.sdc"
    puts $fh "read_spef $res/6_final.spef"
    puts $fh "report_checks -path_delay min_max -digits 4"
    puts $fh "puts \"SLACK setup \[sta::worst_slack_cmd max\] hold \[sta::worst_slack_cmd min\]\""
    close $fh
    run $out/sta_$corner.log openroad -no_init -exit $out/sta_$corner.tcl
    if {![regexp {SLACK setup (\S+) hold (\S+)} [slurp $out/sta_$corner.log] -> s h]} { fail "no slack in $out/sta_$corner.log" }
    # worst_slack_cmd is in seconds
    lappend slacks [expr {$s * 1e9}] [expr {$h * 1e9}]
    puts stderr [format "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns" $corner [expr {$s*1e9}] [expr {$h*1e9}]]
}
set t3 [clock seconds]
puts stderr "flow: detailed-route violations $drt, antenna $ant, kit DRC $kdrc (no density)"
puts stderr "flow: took [expr {$t3 - $t0}] s (ORFS [expr {$t1 - $t0}] s, DRC [expr {$t2 - $t1}] s, STA [expr {$t3 - $t2}] s) on $ncores cores"
puts "violations = [expr {$drt + $ant + $kdrc}]"
puts [format "slack_ns = %.4f" [tcl::mathfunc::min {*}$slacks]]
