# the reduced loads of cell_margin_mc and cell_write_mc against the devices of the bitcell that they stand for

# every device of every subcircuit in a netlist, as model and parameters under subcircuit and device name
proc subckt_devices {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [string map [list "\n+" " "] $text]
    set devices [dict create]
    set subckt ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set word [string tolower [lindex [split $line] 0]]
        if {$word eq ".subckt"} {
            set subckt [lindex [split $line] 1]
            continue
        }
        if {$word eq ".ends"} {
            set subckt ""
            continue
        }
        if {$subckt eq "" || [string index $word 0] ne "x"} {
            continue
        }

        # quoted expressions hold spaces, so take the parameters out before splitting the rest
        set parameters [dict create]
        foreach {match key value} [regexp -all -inline {(\w+)=('[^']*'|\S+)} $line] {
            dict set parameters [string tolower $key] $value
        }
        regsub -all {\w+=('[^']*'|\S+)} $line "" bare
        set words [regexp -all -inline {\S+} $bare]
        set name [string toupper [lindex $words 0]]
        dict set devices $subckt $name model [lindex $words end]
        dict set devices $subckt $name parameters $parameters
    }
    return $devices
}

# each device of each load subcircuit against the cell's device of the same name
proc compare_loads {cell_path load_path} {
    set cell [dict get [subckt_devices $cell_path] bitcell9t]
    set loads [subckt_devices $load_path]
    set compared 0
    dict for {subckt devices} $loads {
        dict for {name device} $devices {
            if {[dict exists $loads [dict get $device model]]} {
                continue
            }
            if {![dict exists $cell $name]} {
                error "$subckt.$name has no device of that name in bitcell9t"
            }
            set reference [dict get $cell $name]
            if {[dict get $device model] ne [dict get $reference model]} {
                error "$subckt.$name is [dict get $device model], bitcell9t has [dict get $reference model]"
            }
            set ours [dict get $device parameters]
            set theirs [dict get $reference parameters]
            foreach key [lsort -unique [concat [dict keys $ours] [dict keys $theirs]]] {
                set mine [expr {[dict exists $ours $key] ? [dict get $ours $key] : "(none)"}]
                set wanted [expr {[dict exists $theirs $key] ? [dict get $theirs $key] : "(none)"}]
                if {$mine ne $wanted} {
                    error "$subckt.$name has $key=$mine, bitcell9t has $key=$wanted"
                }
            }
            incr compared
        }
    }
    return $compared
}

set cell_netlist [file join $root build spice bitcell9t.spice]
set load_netlist [file join $root benches lib port_load.spice]
set wwl_netlist [file join $root benches lib wwl_row_load.spice]

test "load devices match bitcell9t" {
    set compared [compare_loads $cell_netlist $load_netlist]
    if {$compared != 3} {
        error "compared $compared devices, expected 3"
    }
}

test "write wordline load devices match bitcell9t" {
    set compared [compare_loads $cell_netlist $wwl_netlist]
    if {$compared != 4} {
        error "compared $compared devices, expected 4"
    }
}

# a copy of a load netlist with one device changed must be refused with the expected message
proc expect_refused {cell_path load_path pattern replacement expected} {
    close [file tempfile garbled [file tail $load_path]]
    set channel [open $load_path r]
    set text [read $channel]
    close $channel
    set text [regsub $pattern $text $replacement]
    set channel [open $garbled w]
    puts -nonewline $channel $text
    close $channel
    set failed [catch {compare_loads $cell_path $garbled} message]
    file delete $garbled
    if {!$failed || ![string match $expected $message]} {
        error "not refused: $message"
    }
}

test "a write wordline load device of another width is refused" {
    expect_refused $cell_netlist $wwl_netlist {(XMAR [^\n]*) W=1.26} {\1 W=0.84} "*XMAR has w=0.84*"
}

test "a load device of another width is refused" {
    expect_refused $cell_netlist $load_netlist {(XMN3 [^\n]*) W=1.0} {\1 W=0.5} "*XMN3 has w=0.5*"
}

test "a load device of another junction expression is refused" {
    expect_refused $cell_netlist $load_netlist {(XMN2 [^\n]*\n\+) pd='2\*int} {\1 pd='3*int} "*XMN2 has pd=*"
}

test "a load device of another model is refused" {
    expect_refused $cell_netlist $load_netlist {(XMN1 RBL RWL X VSS) sky130_fd_pr__nfet_01v8_lvt} \
        {\1 sky130_fd_pr__nfet_01v8} "*XMN1 is sky130_fd_pr__nfet_01v8,*"
}
