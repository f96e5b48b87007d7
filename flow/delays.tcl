# ----------------------------------------------------------------------------
# delays.tcl : routed delays at tt as SDF, for the timed activity runs
# ----------------------------------------------------------------------------
foreach name {FLOW_RESULTS FLOW_LIB FLOW_SDC FLOW_SDF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set results $::env(FLOW_RESULTS)

# ------------------------------------------------------------ routed design
read_db      $results/6_final.odb
read_liberty $::env(FLOW_LIB)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef

# ------------------------------------------------------------ delays
# The SDC's derates are left out, so that the activity comes from nominal
# delays at the power corner.
unset_timing_derate
write_sdf -divider / -include_typ -digits 4 -no_timestamp $::env(FLOW_SDF)

# The header's voltage, process and temperature are written without a
# typical value even with -include_typ, which Icarus reports as an error.
# They are filled in, so that every error left names a delay.
set stream [open $::env(FLOW_SDF)]
set text [read $stream]
close $stream
foreach key {VOLTAGE PROCESS TEMPERATURE} {
    regsub "\\($key (\"?)(\[0-9.\]+)::(\[0-9.\]+)" $text "($key \\1\\2:\\2:\\3" text
}

# ------------------------------------------------------------ physical cells
# The final netlist leaves out the physical-only cells, and the antenna
# diodes among them still load routed nets. Their wire delays are dropped,
# because Icarus has no instance to put them on and no path passes them.
set physical {}
foreach inst [[ord::get_db_block] getInsts] {
    set type [[$inst getMaster] getType]
    foreach pattern {COVER* RING PAD_SPACER CORE_FEEDTHROUGH CORE_SPACER
                     CORE_ANTENNACELL CORE_WELLTAP ENDCAP*} {
        if {[string match $pattern $type]} {
            dict set physical [$inst getName] 1
            break
        }
    }
}

set kept {}
set dropped 0
foreach line [split $text \n] {
    if {[regexp {^\s*\(INTERCONNECT\s+(\S+)\s+(\S+)\s} $line -> from to]} {
        set owners {}
        foreach pin [list $from $to] {
            lappend owners [string map {\\ {}} [join [lrange [split $pin /] 0 end-1] /]]
        }
        if {[dict exists $physical [lindex $owners 0]] || [dict exists $physical [lindex $owners 1]]} {
            incr dropped
            continue
        }
    }
    lappend kept $line
}
set text [join $kept \n]

set stream [open $::env(FLOW_SDF) w]
puts -nonewline $stream $text
close $stream
puts "FLOW sdf dropped $dropped"
puts "FLOW sdf cells [regexp -all {\(CELL\s} $text]"
puts "FLOW sdf iopaths [regexp -all {\(IOPATH\s} $text]"
puts "FLOW sdf interconnects [regexp -all {\(INTERCONNECT\s} $text]"
