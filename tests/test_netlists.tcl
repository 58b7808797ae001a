# leaf netlists against the port contract, and the generated pattern state against its generator

set contract {
    bitcell9t    {RBL WBL WBLB RWL WWL VDD VSS}
    precharge    {PCHB RBL VDD}
    write_driver {WE D WBL WBLB VSSW VDD VSS}
    write_assist {WA VSSW VDD VSS}
    read_buffer  {RBL RBX VDD VSS}
    latch        {RBX STROBE DOUT VDD VSS}
    wl_driver    {IN OUT VDD VSS}
    wwl_driver   {IN OUT VDD VSS}
}

proc subckt_ports {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [string map [list "\n+" " "] $text]
    foreach line [split $text "\n"] {
        if {[string equal -nocase [lindex $line 0] .subckt] && [lindex $line 1] eq $name} {
            return [lrange $line 2 end]
        }
    }
    error "no subcircuit $name in $path"
}

foreach {cell ports} $contract {
    test "ports of $cell" {
        set found [subckt_ports [file join $root build spice $cell.spice] $cell]
        if {$found ne $ports} {
            error "ports are '$found', expected '$ports'"
        }
    }
}

test "ports of tile8" {
    set ports [list RBL WBL WBLB]
    foreach kind {RWL WWL} {
        for {set row 0} {$row < 8} {incr row} {
            lappend ports $kind$row
        }
    }
    lappend ports VDD VSS
    set found [subckt_ports [file join $root cells tile8.spice] tile8]
    if {$found ne $ports} {
        error "ports are '$found'"
    }
}

test "port reader refuses a missing subcircuit" {
    expect_error {subckt_ports [file join $root cells tile8.spice] column}
}

test "column_state.spice is what its generator writes" {
    close [file tempfile fresh column_state.spice]
    exec tclsh [file join $root scripts column_state.tcl] $fresh
    set channel [open $fresh r]
    set expected [read $channel]
    close $channel
    file delete $fresh
    set channel [open [file join $root benches lib column_state.spice] r]
    set committed [read $channel]
    close $channel
    if {$expected ne $committed} {
        error "benches/lib/column_state.spice differs from scripts/column_state.tcl's output"
    }
}
