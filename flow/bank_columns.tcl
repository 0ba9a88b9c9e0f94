# Lap clock buffer, t net dummies, and the four banks as columns at their pins

set block [ord::get_db_block]
set db [ord::get_db]
set buffer_master [$db findMaster sg13g2_buf_1]
set inverter_master [$db findMaster sg13g2_inv_1]

proc port_net { name } {
    set bterm [[ord::get_db_block] findBTerm $name]
    if { $bterm == "NULL" } {
        utl::error FLW 1 "no port $name"
    }
    return [$bterm getNet]
}

proc is_clock_pin { iterm } {
    set mterm [$iterm getMTerm]
    return [expr { [$mterm getName] == "CLK" }]
}

proc is_inverter { inst } {
    return [string match "sg13g2_inv_*" [[$inst getMaster] getName]]
}

# Tap that a bank register samples, or -1. A register that resets to 1 takes its tap through an
# inverter, because the kit has no flip-flop with a set only.
proc tap_of { inst } {
    set data [[$inst findITerm D] getNet]
    if { $data == "NULL" } {
        return -1
    }
    if { [regexp {^t\[(\d+)\]$} [$data getName] -> bit] } {
        return $bit
    }
    set driver [$data getFirstOutput]
    if { $driver != "NULL" && [is_inverter [$driver getInst]] } {
        set input [[[$driver getInst] findITerm A] getNet]
        if { $input != "NULL" && [regexp {^t\[(\d+)\]$} [$input getName] -> bit] } {
            return $bit
        }
    }
    return -1
}

# Lap clock buffer
# t[0] clocks the lap counter through one buf_1 at its pin. Every flip-flop clock on t[0] moves to
# the buffer's output, and an inverter that clocks the half-lap copy is split so that the copy is
# clocked from the buffer too while the bank data keeps its own inverter.
set lap_port_net [port_net {t[0]}]
set lap_net [odb::dbNet_create $block lap_clk]
set lap_buffer [odb::dbInst_create $block $buffer_master lap_clk_buffer]
[$lap_buffer findITerm A] connect $lap_port_net
[$lap_buffer findITerm X] connect $lap_net

foreach iterm [$lap_port_net getITerms] {
    set inst [$iterm getInst]
    if { $inst == $lap_buffer } {
        continue
    }
    if { [is_clock_pin $iterm] } {
        $iterm disconnect
        $iterm connect $lap_net
    } elseif { [is_inverter $inst] } {
        set inverted [[$inst findITerm Y] getNet]
        set clock_pins {}
        foreach sink [$inverted getITerms] {
            if { [is_clock_pin $sink] } {
                lappend clock_pins $sink
            }
        }
        if { [llength $clock_pins] == 0 } {
            continue
        }
        set copy_net [odb::dbNet_create $block lap_clk_n]
        set copy_inverter [odb::dbInst_create $block $inverter_master lap_clk_inverter]
        [$copy_inverter findITerm A] connect $lap_net
        [$copy_inverter findITerm Y] connect $copy_net
        foreach sink $clock_pins {
            $sink disconnect
            $sink connect $copy_net
        }
        if { [llength [$inverted getITerms]] == 1 } {
            $iterm disconnect
            [$inst findITerm Y] disconnect
            odb::dbInst_destroy $inst
        }
    }
}

# Dummy loads
# The same cell hangs on each of the other 30 t nets, so that every t net sees the buffer's input.
set dummies {}
for { set i 1 } { $i < 31 } { incr i } {
    set dummy [odb::dbInst_create $block $buffer_master "t_load_$i"]
    [$dummy findITerm A] connect [port_net "t\[$i\]"]
    lappend dummies $dummy
}

# Nets outside repair and clock-tree synthesis
for { set i 0 } { $i < 31 } { incr i } {
    [port_net "t\[$i\]"] setDoNotTouch 1
}
for { set k 0 } { $k < 4 } { incr k } {
    [port_net "ck\[$k\]"] setDoNotTouch 1
}

# Rows, bottom up
set rows [lsort -integer -index 0 [lmap row [$block getRows] { list [[$row getBBox] yMin] $row }]]
set rows [lmap entry $rows { lindex $entry 1 }]
set site_width [[[lindex $rows 0] getSite] getWidth]
set core [$block getCoreArea]
set core_x [$core xMin]
set dbu [$block getDbUnitsPerMicron]

proc place_locked { inst row x } {
    set y [[$row getBBox] yMin]
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y
    $inst setPlacementStatus LOCKED
}

# Bank columns
# Row i of column k holds bank k's register of t[i], and the ten count and ten copy registers of
# that bank sit above them in the same column, so that the four ck nets are alike.
set flop_width [[$db findMaster sg13g2_dfrbpq_1] getWidth]
set column_pitch [expr { $flop_width + 14 * $site_width }]
set first_column [expr { $core_x + 8 * $site_width }]
set clock_offset [expr { round(6.72 * $dbu) }]

for { set k 0 } { $k < 4 } { incr k } {
    set x [expr { $first_column + $k * $column_pitch }]
    set word {}
    set others {}
    foreach iterm [[port_net "ck\[$k\]"] getITerms] {
        set inst [$iterm getInst]
        set bit [tap_of $inst]
        if { $bit >= 0 } {
            lappend word [list $bit $inst]
        } else {
            lappend others [list [$inst getName] $inst]
        }
    }
    if { [llength $word] != 31 } {
        utl::error FLW 2 "bank $k: [llength $word] of 31 registers found on t"
    }
    foreach entry $word {
        place_locked [lindex $entry 1] [lindex $rows [lindex $entry 0]] $x
    }
    set row_index 31
    foreach entry [lsort -index 0 $others] {
        place_locked [lindex $entry 1] [lindex $rows $row_index] $x
        incr row_index
    }

    set pin_x [expr { ($x + $clock_offset) / double($dbu) }]
    place_pin -pin_name "ck\[$k\]" -layer Metal2 -location [list $pin_x 0] -pin_size {0.2 0.6} \
        -force_to_die_boundary
}

# Buffers and t pins
set buffer_x [expr { $core_x + 2 * $site_width }]
for { set i 0 } { $i < 31 } { incr i } {
    set row [lindex $rows $i]
    if { $i == 0 } {
        set buffer $lap_buffer
    } else {
        set buffer [lindex $dummies [expr { $i - 1 }]]
    }
    place_locked $buffer $row $buffer_x
    $buffer setDoNotTouch 1
    set pin_y [expr { ([[$row getBBox] yMin] + [[$row getBBox] yMax]) / 2.0 / $dbu }]
    place_pin -pin_name "t\[$i\]" -layer Metal3 -location [list 0 $pin_y] -pin_size {0.6 0.2} \
        -force_to_die_boundary
}

# The lap clock moves to the buffer's output, so that t[0] itself carries no clock.
read_sdc $::env(GREY_RING_SDC)
