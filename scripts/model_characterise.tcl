# characterisation of the column's blocks for the real-number model, at the corner of the calling run

source [file join [file dirname [info script]] model_lib.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# one ngspice run of a deck body in benches/model_access, after the corner's header and netlist
proc run_deck {folder name header netlist {parameters {}} {includes {}}} {
    global root
    set deck [file join $folder $name.top.sp]
    set channel [open $deck w]
    puts $channel "model_access $name"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    foreach {key value} $parameters {
        puts $channel ".param $key = $value"
    }
    foreach path $includes {
        puts $channel ".include $path"
    }
    puts $channel ".include [file join $root benches model_access $name.sp]"
    puts $channel ".end"
    close $channel
    set log [file join $folder $name.log]

    # one thread a run, because the corners and samples already run side by side
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set previous [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2>@1}]
    cd $previous
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$failed || [regexp -line {^\s*Error} $text]} {
        error "ngspice failed on $name, see $log"
    }
    return $text
}

# storage nodes of each row in a flat extracted column, found from the read port's connections:
# N1 joins RBL to X under RWL<row>, N3 joins X to RWL<row> under Q, and N2 joins X to VSS under QB
# Net names of an extraction follow the schematic only when LVS matched, so they are not relied on.
proc extracted_cells {netlist {rows 64}} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set inside 0
    set devices {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+column\s} $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        }
        if {$inside && [regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__nfet_01v8_lvt\s} $line -> drain gate source]} {
            lappend devices [list $drain $gate $source]
        }
    }
    set cells [dict create]
    if {[llength $devices] == 0} {
        return $cells
    }
    for {set row 0} {$row < $rows} {incr row} {
        set wordline RWL$row
        set x {}
        foreach device $devices {
            lassign $device drain gate source
            if {$gate eq $wordline && $drain eq "RBL"} {
                lappend x $source
            } elseif {$gate eq $wordline && $source eq "RBL"} {
                lappend x $drain
            }
        }
        if {[llength $x] != 1} {
            error "row $row has [llength $x] read devices on RBL in $netlist"
        }
        set x [lindex $x 0]
        set q {}
        set qb {}
        foreach device $devices {
            lassign $device drain gate source
            set ends [lsort [list $drain $source]]
            if {$ends eq [lsort [list $x $wordline]] && $gate ne $wordline} {
                lappend q $gate
            } elseif {$ends eq [lsort [list $x VSS]]} {
                lappend qb $gate
            }
        }
        if {[llength $q] != 1 || [llength $qb] != 1} {
            error "row $row: no single N3 and N2 on its X node in $netlist"
        }
        dict set cells $row [list [lindex $q 0] [lindex $qb 0]]
    }
    return $cells
}

# the stored bit of a row in the compared reads: row 0 holds 1, row 63 holds 0, the others the background
proc bit_of {row background} {
    if {$row == 0} {
        return 1
    }
    if {$row == 63} {
        return 0
    }
    return $background
}

# initial state of the 64 cells, the background given by the deck's parameter of that name
proc write_state {path netlist} {
    set cells [extracted_cells $netlist]
    set channel [open $path w]
    puts $channel ".param background = 0"
    for {set row 0} {$row < 64} {incr row} {
        if {[dict size $cells] > 0} {
            lassign [dict get $cells $row] q qb
            set q "xcol.$q"
            set qb "xcol.$qb"
        } else {
            set node "xcol.xtile[expr {$row / 8}].xcell[expr {$row % 8}]"
            set q "${node}.q"
            set qb "${node}.qb"
        }
        set value [bit_of $row background]
        puts $channel ".ic v($q) = {vdd * $value} v($qb) = {vdd * (1 - $value)}"
    }
    close $channel
}

# table values on the grid of the read-port sweep
proc grid_column {columns name points} {
    set values [column $columns $name]
    if {[llength $values] != $points} {
        error "$name has [llength $values] points, expected $points"
    }
    return $values
}

# parameters of the model at one corner, written to params_path; returns them as a dict
proc characterise {folder header netlist vdd corner temp params_path} {
    set points 33

    # RBL capacitance, lift and the read of a '1' on the extracted column
    set state [file join $folder state.spice]
    write_state $state $netlist
    set log [run_deck $folder column_capacitance $header $netlist {} $state]
    if {![regexp -line {^latch window = (\S+)$} $log -> latch_window] || ![is_number $latch_window]} {
        error "no latch window in the column run's log"
    }
    set column [read_columns [file join $folder column_capacitance.data]]
    set times [column $column time]
    set rbl [column $column v(rbl)]
    set half [expr {$vdd / 2}]
    set release [crossing_after $times [column $column v(pchb)] $half rise 0]
    set select [crossing_after $times [column $column v(rin)] $half rise $release]
    set before [value_at $times $rbl [expr {$release - 1e-9}]]
    set start [value_at $times $rbl $select]
    set lift [expr {$start - $before}]
    set latch [expr {$select + $latch_window}]
    set end [value_at $times $rbl $latch]
    set sink_start [expr {[crossing_after $times [column $column v(rin)] $half fall $select] + 4.5e-9}]
    set discharge_times {}
    set discharge {}
    foreach time $times value $rbl {
        if {$time >= $sink_start} {
            lappend discharge_times $time
            lappend discharge $value
        }
    }

    # read port, precharge and trip point
    run_deck $folder blocks_dc $header $netlist
    set port [read_columns [file join $folder read_port.data]]
    set grid [grid_column $port v_rbl $points]
    foreach name {q0 q2} {
        foreach value [column $port $name] {
            if {$value > $vdd / 2} {
                error "a cell storing 0 flipped during the read-port sweep"
            }
        }
    }
    foreach name {q1 q3} {
        foreach value [column $port $name] {
            if {$value < $vdd / 2} {
                error "a cell storing 1 flipped during the read-port sweep"
            }
        }
    }
    set capacitance [discharge_capacitance $discharge_times $discharge 4e-6 $grid 0.02]

    # the X node of a selected '1' charges through N1 in a slow subthreshold tail, so its charge is
    # counted from the row select to the latch instant, less the leakage of the other 63 cells
    set leakage [expr {63 * [lookup $grid [column $port i_leak0] $start] + [lookup $grid [column $port i_select1] $start]}]
    set charge [expr {[lookup $grid $capacitance $start] * ($start - $end) - $leakage * ($latch - $select)}]

    set buffer [read_columns [file join $folder read_buffer.data]]
    set input [column $buffer v(rbl_buffer)]
    set output [column $buffer v(rbx_buffer)]
    set trip [lindex [crossings $input $output [expr {$vdd / 2}] fall] 0]
    set band_low [lindex [crossings $input $output [expr {0.9 * $vdd}] fall] 0]
    set band_high [lindex [crossings $input $output [expr {0.1 * $vdd}] fall] 0]
    if {$trip eq "" || $band_low eq "" || $band_high eq ""} {
        error "the read buffer never switched in its sweep"
    }

    # delays at the slopes of a '0' read and of the precharge
    set leak [lookup $grid [column $port i_leak0] $trip]
    set slope_fall [expr {([lookup $grid [column $port i_read] $trip] + 63 * $leak) / [lookup $grid $capacitance $trip]}]
    set slope_rise [expr {[lookup $grid [column $port i_precharge] $trip] / [lookup $grid $capacitance $trip]}]
    set log [run_deck $folder blocks_timing $header $netlist [list ramp_fall $slope_fall ramp_rise $slope_rise]]
    if {![regexp -line {^write pulse = (\S+)$} $log -> write_pulse] || ![is_number $write_pulse]} {
        error "no write pulse in the timing run's log"
    }

    set timing [read_columns [file join $folder blocks_timing.data]]
    set times [column $timing time]
    set strobe [column $timing v(strobe)]
    set dout [column $timing v(dout)]
    set rbl [column $timing v(rbl)]
    set rbx [column $timing v(rbx)]
    set strobe_rises [crossings $times $strobe $half rise]
    if {[llength $strobe_rises] != 2} {
        error "[llength $strobe_rises] strobe pulses in the timing run"
    }
    set latch_rise [expr {[crossing_after $times $dout $half rise 0] - [lindex $strobe_rises 0]}]
    set latch_fall [expr {[crossing_after $times $dout $half fall [lindex $strobe_rises 0]] - [lindex $strobe_rises 1]}]
    set rbl_down [crossing_after $times $rbl $trip fall 0]
    set buffer_rise [expr {[crossing_after $times $rbx $half rise $rbl_down] - $rbl_down}]
    set rbl_up [crossing_after $times $rbl $trip rise $rbl_down]
    set buffer_fall [expr {[crossing_after $times $rbx $half fall $rbl_up] - $rbl_up}]
    foreach delay [list $latch_rise $latch_fall $buffer_rise $buffer_fall] {
        if {$delay <= 0} {
            error "a delay of $delay s in the timing run"
        }
    }

    # wordline timing of a selected '0'
    # the '0' cell's current is replaced by a step of its final value that delivers the same charge,
    # which gives the delay from the RWL edge at which the model's read current starts
    set select [crossing_after $times [column $timing v(rwl_zero)] $half rise 0]
    set wordline_delay [expr {$select - [crossing_after $times [column $timing v(rin_zero)] $half rise 0]}]
    set settled [expr {$select + 8e-9 + 2 * $wordline_delay}]
    set zero [column $timing i_zero]
    set final [value_at $times $zero $settled]
    if {$final <= 0} {
        error "no read current from the selected '0' cell"
    }
    set select_delay [expr {$settled - $select - [integral $times $zero $select $settled] / $final}]
    if {$select_delay < 0} {
        set select_delay 0.0
    }

    set parameters [dict create corner $corner vdd $vdd temp $temp points $points v_grid $grid \
        i_read [column $port i_read] i_select1 [column $port i_select1] \
        i_leak0 [column $port i_leak0] i_leak1 [column $port i_leak1] \
        i_precharge [column $port i_precharge] c_rbl $capacitance q_select1 $charge \
        v_lift $lift v_trip $trip v_band_low $band_low v_band_high $band_high \
        t_buffer_rise $buffer_rise t_buffer_fall $buffer_fall \
        t_latch_rise $latch_rise t_latch_fall $latch_fall t_select $select_delay t_wordline $wordline_delay t_write $write_pulse]
    write_parameters $params_path $parameters
    return $parameters
}

proc write_parameters {path parameters} {
    set channel [open $path w]
    puts $channel "# model parameters characterised by scripts/model_characterise.tcl"
    dict for {key value} $parameters {
        puts $channel "$key $value"
    }
    close $channel
}
