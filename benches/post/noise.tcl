source [file join [file dirname [info script]] common.tcl]

set tempC [cornerTemperature]
foreach record [readRecords [runFile noise_core.txt] {dvbe loop_error}] {
    dict with record { checkCore $dvbe $tempC $loop_error }
}

# SHARES BY BLOCK
# core holds the bipolars and R2, mirror the rest of kat_core. The extracted
# core renumbers its devices, so they are told apart by model.
set noise [measure::noiseShares [runFile noise_sources.txt] {
    core    {*.xref.xcore.*qnpn13g2* *.xref.xcore.*.rt* *.xref.xcore.*.rsub* *.xref.xcore.*.nr1*}
    mirror  {*.xref.xcore.*}
    amp     {*.xref.xamp.*}
    ladder  {*.xref.xladder.*}
    startup {*.xref.xstart.*}
    buffer  {*.xbuffer.*}
    other   {*}
}]
measure::figure vn_uvrms [expr {1e6 * [dict get $noise total]}]
dict for {group share} [dict get $noise shares] {
    measure::figure share_${group}_pct $share
}
