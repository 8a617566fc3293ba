source [file join [file dirname [info script]] common.tcl]
source [file join $root scripts supply_paths.tcl]

set codes $argv
if {[llength $codes] == 0} { error "no code given" }
set paths {core_mirror core_iba core_ibb core_bias core_rest amp startup buffer shifters}

set tempC [cornerTemperature]
foreach code $codes {
    set name psrr_paths_code$code.txt
    set runs [supplyPaths::readRuns [runFile $name]]
    if {[dict keys $runs] ne [concat $paths all]} {
        error "$name holds runs '[dict keys $runs]', expected '[concat $paths all]'"
    }

    # every AC run solved its own operating point
    dict for {path values} $runs {
        lassign $values real imag dvbe loopError
        if {[catch {checkCore $dvbe $tempC $loopError} message]} { error "code $code, run $path: $message" }
    }

    set transfers [dict create]
    foreach path $paths {
        dict set transfers $path [lrange [dict get $runs $path] 0 1]
    }
    set result [supplyPaths::breakdown $transfers [lrange [dict get $runs all] 0 1]]

    # the split copy against the product's own bench at this code
    set records [readRecords [runFile psrr_code$code.txt] {code psrr_db dvbe loop_error}]
    if {[llength $records] != 1} { error "psrr_code$code.txt holds [llength $records] runs, not 1" }
    set product [dict get [lindex $records 0] psrr_db]
    set total [dict get $result total_db]
    if {abs(pow(10.0, (-$product - $total) / 20.0) - 1.0) > 0.01} {
        error [format "code %d: the split circuit gives %.3f dB, benches/psrr.sp %.3f dB" $code $total [expr {-$product}]]
    }

    dict for {path values} [dict get $result paths] {
        lassign $values db phase share
        measure::figure ${path}_db_code$code $db
        measure::figure ${path}_phase_deg_code$code $phase
        measure::figure ${path}_share_pct_code$code $share
    }
    measure::figure total_db_code$code $total
    measure::figure sum_error_pct_code$code [dict get $result sum_error_pct]
    measure::figure product_psrr_db_code$code $product
}
