package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts supply_paths.tcl]
source [file join $root benches psrr_paths.tcl]

proc case {name} {
    file join $::root tests cases $name
}

proc rounded {result} {
    set paths [lmap {path values} [dict get $result paths] {
        list $path {*}[lmap value $values {format %.2f $value}]
    }]
    list [format %.2f [dict get $result total_db]] [format %.3f [dict get $result sum_error_pct]] $paths
}

# READING

test readRuns-1 {runs in the order of the file} -body {
    set runs [supplyPaths::readRuns [case paths_runs.txt]]
    list [dict keys $runs] [dict get $runs buffer]
} -result {{core_mirror buffer all} {0.005 0.005 0.0742 -0.0001}}

test readRuns-2 {a missing file fails} -body {
    supplyPaths::readRuns [case paths_absent.txt]
} -returnCodes error -match glob -result {*no such file}

test readRuns-3 {text in a number column fails} -body {
    supplyPaths::readRuns [case paths_garbled.txt]
} -returnCodes error -match glob -result {*line 3 imag: 'abc' is not a number}

test readRuns-4 {a short line fails} -body {
    supplyPaths::readRuns [case paths_short.txt]
} -returnCodes error -match glob -result {*line 2: 4 fields, expected 5}

test readRuns-5 {a path given twice fails} -body {
    supplyPaths::readRuns [case paths_twice.txt]
} -returnCodes error -match glob -result {*path buffer given twice}

test readRuns-6 {another header fails} -body {
    supplyPaths::readRuns [case measure_ac.txt]
} -returnCodes error -match glob -result {*header*expected 'path real imag dvbe loop_error'}

# SHARES

# 0.01 and 0.005+0.005j make 0.015+0.005j, |T|^2 = 2.5e-4, so the shares are
# 0.01 x 0.015 / 2.5e-4 = 60 % and (7.5e-5 + 2.5e-5) / 2.5e-4 = 40 %.
test breakdown-1 {known shares, levels and phases} -body {
    rounded [supplyPaths::breakdown {mirror {0.01 0} buffer {0.005 0.005}} {0.015 0.005}]
} -result {-36.02 0.000 {{mirror -40.00 0.00 60.00} {buffer -43.01 45.00 40.00}}}

test breakdown-2 {a path against the others has a negative share} -body {
    rounded [supplyPaths::breakdown {mirror {0.02 0} amp {-0.01 0}} {0.01 0}]
} -result {-40.00 0.000 {{mirror -33.98 0.00 200.00} {amp -40.00 180.00 -100.00}}}

test breakdown-3 {paths off the total by over 1 % fail} -body {
    supplyPaths::breakdown {mirror {0.01 0} buffer {0.005 0.005}} {0.0152 0.005}
} -returnCodes error -match glob -result {*(1.25 % apart)}

test breakdown-4 {the sum is checked in phase as well} -body {
    supplyPaths::breakdown {mirror {0.01 0} buffer {0.005 -0.005}} {0.015 0.005}
} -returnCodes error -match glob -result {*apart)}

test breakdown-5 {a total of zero fails} -body {
    supplyPaths::breakdown {mirror {0 0}} {0 0}
} -returnCodes error -match glob -result {*total transfer is zero}

test breakdown-6 {a transfer that is not a pair fails} -body {
    supplyPaths::breakdown {mirror {0.01}} {0.01 0}
} -returnCodes error -match glob -result {mirror*not a pair*}

test breakdown-7 {a small error within 1 % passes and is given} -body {
    rounded [supplyPaths::breakdown {mirror {0.01 0} buffer {0.005 0.005}} {0.0151 0.005}]
} -result {-35.97 0.629 {{mirror -40.00 0.00 59.68} {buffer -43.01 45.00 39.72}}}

# CORE WITH A SPLIT SUPPLY

test splitCore-1 {every element on VDD takes the class of its leg} -body {
    lrange [split [psrrPaths::splitCore [case paths_core.spice]] \n] 1 end-1
} -result [list \
    ".subckt kat_core_split vdd_mirror vdd_iba vdd_ibb vdd_bias vdd_rest vss vg va vb ir3 iba ibb" \
    "xm1 d1 vg vdd_mirror vdd_mirror sg13_hv_pmos w=10u l=8u" \
    "xm3 d3 vg vdd_mirror vdd_mirror sg13_hv_pmos w=10u l=8u" \
    "xm5 d5 vg vdd_mirror vdd_mirror sg13_hv_pmos w=10u l=8u" \
    "xm7 d7 vg vdd_iba vdd_iba sg13_hv_pmos w=10u l=8u" \
    "xm9 d9 vg vdd_ibb vdd_ibb sg13_hv_pmos w=10u l=8u" \
    "xmc9 ibb vcp d9 vdd_ibb sg13_hv_pmos w=20u l=1u" \
    "xm11 nb vg vdd_bias vdd_bias sg13_hv_pmos w=10u l=8u" \
    "xmpb vcp vcp vdd_bias vdd_bias sg13_hv_pmos w=1.25u l=4u" \
    "xd vdd_rest vdd_rest vdd_rest vdd_rest sg13_hv_pmos w=10u l=8u" \
    "cw1 vdd_rest vg 2e-13" \
    "XQ1 VA VA VSS VSS npn13G2 Nx=1" \
    ".ends kat_core_split"]

test splitCore-2 {a leg with no element on VDD fails} -body {
    psrrPaths::splitCore [case paths_core_no_iba.spice]
} -returnCodes error -match glob -result {*no element of kat_core on VDD falls in class iba}

test splitCore-3 {a netlist without kat_core fails} -body {
    psrrPaths::splitCore [case netlist_ports.spice]
} -returnCodes error -match glob -result {*no subcircuit kat_core}

cleanupTests
