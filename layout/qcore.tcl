# Quantizer core layout

set build_dir build/layout
file mkdir $build_dir

# Routing pitches (um)
set track_pitch 0.7
set channel_margin 0.6

# Widest finger in the comparator and logic rows, which sets their height
set finger_width 2.0

proc um {value} {
    return "[format %.3f [expr {round($value / 0.005) * 0.005}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Device geometry of the kit generator, with its guard ring and a top gate contact only
proc stripe_offset {length} {
    return [expr {$length / 2.0 + 0.145}]
}

proc ring_half_width {length {fingers 1}} {
    return [expr {0.8 + $length / 2.0 + ($fingers - 1) * [stripe_offset $length]}]
}

proc is_pmos {model} {
    return [string match pfet* $model]
}

proc ring_height {model width} {
    return [expr {$width + ([is_pmos $model] ? 1.48 : 1.43)}]
}

# Gap from the top of the diffusion to the gate contact
proc gate_gap {model} {
    return [expr {[is_pmos $model] ? 0.205 : 0.16}]
}

# Draw each device size once into its own cell
# A ring overlaps the left side of its right neighbour, so it gets right-side contacts only where
# there is no neighbour, or the two rows of contacts would be too close.
proc device_cell {model width length fingers right_contacts} {
    set finger [format %.3f [expr {$width / $fingers}]]
    set name [string map {. p} "qcore_${model}_w${finger}_l${length}_f${fingers}_r${right_contacts}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        set params [sky130::sky130_fd_pr__${model}_defaults]
        dict set params w $finger
        dict set params l $length
        dict set params nf $fingers
        dict set params topc 1
        dict set params botc 0
        dict set params grc $right_contacts
        sky130::sky130_fd_pr__${model}_draw $params
        load qcore -silent
    }
    return $name
}

# Map a token to the net name of one half
proc net_of {token side} {
    switch -- $token {
        vss - vdd - clk - clk_n - clk_sense - clkc - clkc_n - clkb - clkb_n - qp - qn - dummy {return $token}
        out {return $side}
        threshold_p_gate {return [expr {$side eq "upper" ? "thn" : "thp"}]}
        threshold_n_gate {return [expr {$side eq "upper" ? "thp" : "thn"}]}
        default {return "${side}_$token"}
    }
}

proc role_of {net} {
    if {$net eq "upper" || $net eq "lower"} {return out}
    regsub {^(upper|lower)_} $net {} role
    return $role
}

# Device lists: {name model width length inner gate outer}, with the schematic's total width and
# inner being the stripe nearer the spine. A device wider than finger_width is folded where the
# kit puts every gate contact on top (L of 0.26 um and more), with its first net on both edges,
# and otherwise drawn as parallel devices of alternating orientation.
# Each comparator core is mirror-symmetric about its own axis, p side inner and n side outer,
# and its logic lies beyond it, away from the spine.
set quad_unit {nfet_01v8 4 0.5}
set quad_rows {
    {{dummy_a dummy} {signal_p input_p qp vss} {signal_n input_n qn vss}
     {threshold_p vss threshold_p_gate input_p} {threshold_n vss threshold_n_gate input_n} {dummy_b dummy}}
    {{dummy_c dummy} {threshold_n input_n threshold_n_gate vss} {threshold_p input_p threshold_p_gate vss}
     {signal_n vss qn input_n} {signal_p vss qp input_p} {dummy_d dummy}}
}

set nmos_core {
    {latch_np nfet_01v8 4 0.5 drain_p out_n out_p}
    {switch_p nfet_01v8 4 0.15 input_p clk_sense drain_p}
    {switch_n nfet_01v8 4 0.15 input_n clk_sense drain_n}
    {latch_nn nfet_01v8 4 0.5 drain_n out_p out_n}
}

set nmos_logic {
    {buffer_pn nfet_01v8 1 0.15 buffer_p out_p vss}
    {buffer_nn nfet_01v8 1 0.15 buffer_n out_n vss}
    {set_drivern nfet_01v8 2 0.15 set_b buffer_p vss}
    {reset_drivern nfet_01v8 2 0.15 reset_b buffer_n vss}
    {set_nb nfet_01v8 8 0.15 vss set_b set_stack}
    {set_na nfet_01v8 8 0.15 set_stack held_b held}
    {reset_na nfet_01v8 4 0.15 held_b held reset_stack}
    {reset_nb nfet_01v8 4 0.15 reset_stack reset_b vss}
    {capture_passn nfet_01v8_lvt 1.26 0.15 held clkc capture}
    {capture_holdn nfet_01v8_lvt 1.26 0.15 capture clkc_n capture_keep}
    {capture_keepn nfet_01v8_lvt 2.52 0.15 capture_keep capture_b vss}
    {capture_invn nfet_01v8_lvt 2.52 0.15 vss capture capture_b}
    {captured_bn nfet_01v8 1.26 0.15 captured_b capture vss}
    {captured_n nfet_01v8 1.26 0.15 vss capture_b captured}
    {master_passn nfet_01v8 0.42 0.15 captured clkb_n master}
    {master_holdn nfet_01v8 0.42 0.15 master clkb master_feedback}
    {master_invn nfet_01v8 0.42 0.15 master_b master vss}
    {master_keepn nfet_01v8 0.42 0.15 master_feedback master_b vss}
    {slave_passn nfet_01v8 0.42 0.15 master_b clkb slave}
    {slave_holdn nfet_01v8 0.42 0.15 slave clkb_n slave_feedback}
    {slave_invn nfet_01v8 0.42 0.15 slave_b slave vss}
    {slave_keepn nfet_01v8 0.42 0.15 slave_feedback slave_b vss}
    {outn nfet_01v8 1 0.15 out slave vss}
}

set pmos_core {
    {reset_drain_p pfet_01v8 1 0.15 drain_p clk_sense vdd}
    {reset_out_p pfet_01v8 1 0.15 vdd clk_sense out_p}
    {latch_pp pfet_01v8_lvt 8 0.5 vdd out_n out_p}
    {latch_pn pfet_01v8_lvt 8 0.5 vdd out_p out_n}
    {reset_out_n pfet_01v8 1 0.15 out_n clk_sense vdd}
    {reset_drain_n pfet_01v8 1 0.15 vdd clk_sense drain_n}
}

set pmos_logic {
    {buffer_pp pfet_01v8 2 0.15 buffer_p out_p vdd}
    {buffer_np pfet_01v8 2 0.15 buffer_n out_n vdd}
    {set_driverp pfet_01v8 4 0.15 set_b buffer_p vdd}
    {reset_driverp pfet_01v8 4 0.15 reset_b buffer_n vdd}
    {set_pb pfet_01v8 6 0.15 vdd set_b held}
    {set_pa pfet_01v8 4 0.15 held held_b vdd}
    {reset_pa pfet_01v8 2 0.15 vdd held held_b}
    {reset_pb pfet_01v8 4 0.15 held_b reset_b vdd}
    {capture_passp pfet_01v8_lvt 1.68 0.35 held clkc_n capture}
    {capture_holdp pfet_01v8_lvt 1.68 0.35 capture clkc capture_keep}
    {capture_keepp pfet_01v8_lvt 2.52 0.35 capture_keep capture_b vdd}
    {capture_invp pfet_01v8_lvt 2.52 0.35 vdd capture capture_b}
    {captured_bp pfet_01v8 2.52 0.15 captured_b capture vdd}
    {captured_p pfet_01v8 2.52 0.15 vdd capture_b captured}
    {master_passp pfet_01v8 0.42 0.15 captured clkb master}
    {master_holdp pfet_01v8 0.42 0.15 master clkb_n master_feedback}
    {master_invp pfet_01v8 0.84 0.15 master_b master vdd}
    {master_keepp pfet_01v8 0.42 0.15 master_feedback master_b vdd}
    {slave_passp pfet_01v8 0.42 0.15 master_b clkb_n slave}
    {slave_holdp pfet_01v8 0.42 0.15 slave clkb slave_feedback}
    {slave_invp pfet_01v8 0.84 0.15 slave_b slave vdd}
    {slave_keepp pfet_01v8 0.42 0.15 slave_feedback slave_b vdd}
    {outp pfet_01v8 2 0.15 out slave vdd}
}

# Clock spine, left to right: {name model width length left gate right}
set nmos_spine {
    {clkinn nfet_01v8 2 0.15 clk_n clk vss}
    {clksensen nfet_01v8 8 0.15 clk_sense clk_n vss}
}
set pmos_spine {
    {clkinp pfet_01v8 4 0.15 clk_n clk vdd}
    {clksensep pfet_01v8 16 0.15 clk_sense clk_n vdd}
}

# Risers of the core nets sit at an offset from their axis (mirrored p to n), those of the spine
# at a fixed x, and those of the logic as near the middle of their pins as the metal4 pitch allows
set riser_offset {
    input_p -0.8 input_n 0.8 out_p -1.4 out_n 1.4 drain_p -2.6 drain_n 2.6
}
set riser_fixed {
    qp -1.5 qn -0.5 thp 0.5 thn 1.5
    clk -0.7 clk_n 0 clk_sense 0.7
}

# Nets that run up to the latch-node capacitors
set capacitor_nets {drain_p drain_n}

# The retiming clocks switch while the comparators decide, so they must not run beside the core
# nets. Each half's pins of a clock get a net of their own here, joined over the capacitors by a
# bridge track along the top edge.
set bridged_nets {clkc clkc_n clkb clkb_n}

# Split each device into the fingers or parallel devices that are drawn
# Each becomes {name model width length inner gate outer fingers}, width being that of the
# drawn device.
proc expand {specs} {
    global finger_width
    set drawn {}
    foreach spec $specs {
        lassign $spec name model width length inner gate outer
        set count [expr {int(ceil($width / $finger_width - 1e-6))}]
        if {$count <= 1} {
            lappend drawn [list $name $model $width $length $inner $gate $outer 1]
        } elseif {$length >= 0.26} {
            set fingers [expr {$count + $count % 2}]
            lappend drawn [list $name $model $width $length $inner $gate $outer $fingers]
        } else {
            for {set index 0} {$index < $count} {incr index} {
                set unit ${name}_[string index abcdefghijklmnop $index]
                set unit_width [expr {$width / $count}]
                if {$index % 2 == 0} {
                    lappend drawn [list $unit $model $unit_width $length $inner $gate $outer 1]
                } else {
                    lappend drawn [list $unit $model $unit_width $length $outer $gate $inner 1]
                }
            }
        }
    }
    return $drawn
}

# Place devices: each becomes {name model x row width length left gate right fingers}
set devices {}
proc add_device {name model width length x row left gate right fingers} {
    global devices
    lappend devices [list $name $model $x $row $width $length $left $gate $right $fingers]
}

proc device_half_width {device} {
    return [ring_half_width [lindex $device 5] [lindex $device 9]]
}

proc device_height {device} {
    return [ring_height [lindex $device 1] [expr {[lindex $device 4] / [lindex $device 9]}]]
}

# Stripes as {net x}: a folded device has its first net on the edges and at every other stripe
proc device_stripes {device} {
    lassign $device name model x row width length left gate right fingers
    set offset [stripe_offset $length]
    set stripes {}
    for {set index 0} {$index <= $fingers} {incr index} {
        set net [expr {$index % 2 == 0 ? $left : $right}]
        lappend stripes [list $net [expr {$x + (2 * $index - $fingers) * $offset}]]
    }
    return $stripes
}

proc unit_width {spec} {
    return [expr {2 * [ring_half_width [lindex $spec 3] [lindex $spec 7]] - 0.17}]
}

proc row_width {specs} {
    set total 0.17
    foreach spec $specs {
        set total [expr {$total + [unit_width $spec]}]
    }
    return $total
}

proc place_half {specs row start side} {
    set direction [expr {$side eq "upper" ? 1 : -1}]
    set edge $start
    set overlap 0
    foreach spec $specs {
        lassign $spec name model width length inner gate outer fingers
        set half_width [ring_half_width $length $fingers]
        set x [expr {$edge + $direction * ($half_width - $overlap)}]
        set edge [expr {$x + $direction * $half_width}]
        set overlap 0.17
        set inner [net_of $inner $side]
        set outer [net_of $outer $side]
        set gate [net_of $gate $side]
        if {$direction > 0 || $fingers % 2 == 0} {
            add_device ${side}_$name $model $width $length $x $row $inner $gate $outer $fingers
        } else {
            add_device ${side}_$name $model $width $length $x $row $outer $gate $inner $fingers
        }
    }
    return $edge
}

proc place_spine {specs row} {
    set edge [expr {-[row_width $specs] / 2.0}]
    set overlap 0
    foreach spec $specs {
        lassign $spec name model width length left gate right fingers
        set half_width [ring_half_width $length $fingers]
        set x [expr {$edge + $half_width - $overlap}]
        set edge [expr {$x + $half_width}]
        set overlap 0.17
        add_device $name $model $width $length $x $row $left $gate $right $fingers
    }
    return $edge
}

load qcore -silent

# Expand the lists into the drawn devices
foreach list {nmos_core nmos_logic pmos_core pmos_logic nmos_spine pmos_spine} {
    set $list [expand [set $list]]
}
set quad_specs {}
set row 0
foreach quad $quad_rows {
    set specs {}
    foreach unit $quad {
        set name [lindex $unit 0]
        if {[lindex $unit 1] eq "dummy"} {
            lappend specs [list $name {*}$quad_unit dummy dummy dummy 1]
        } else {
            lappend specs [list ${name}@$row {*}$quad_unit {*}[lrange $unit 1 end] 1]
        }
    }
    lappend quad_specs $specs
    incr row
}

# Core axis: the widest core clears the spine by 4.7 um, because Magic couples a riser to the
# spine's clock risers over several microns, and the p side of the core is the nearer one
set core_clearance 4.7
set spine_edge [expr {max([row_width $nmos_spine], [row_width $pmos_spine]) / 2.0}]
set core_width 0
foreach specs [list {*}$quad_specs $nmos_core $pmos_core] {
    set core_width [expr {max($core_width, [row_width $specs])}]
}
set axis [expr {$spine_edge + $core_clearance + $core_width / 2.0}]

# Leave a gap between each core and its logic
set logic_clearance 3.0

# Place the quad rows
set row 0
foreach specs $quad_specs {
    set start [expr {$axis - [row_width $specs] / 2.0}]
    place_half $specs $row $start upper
    place_half $specs $row [expr {-$start}] lower
    incr row
}

# Place the comparator rows: spine, core on the axis, then the logic beside it
foreach {spine core logic} [list $nmos_spine $nmos_core $nmos_logic $pmos_spine $pmos_core $pmos_logic] {
    place_spine $spine $row
    set start [expr {$axis - [row_width $core] / 2.0}]
    foreach side {upper lower} sign {1 -1} {
        set edge [place_half $core $row [expr {$sign * $start}] $side]
        place_half $logic $row [expr {$edge + $sign * $logic_clearance}] $side
    }
    incr row
}

# Index device centres by name
array set device_x {}
foreach device $devices {
    set device_x([lindex $device 0]) [lindex $device 2]
}

# Stop on a core that is not the mirror image of itself, p for n
proc twin_of {net} {
    if {[regsub {_p$} $net _n twin]} {return $twin}
    if {[regsub {_n$} $net _p twin]} {return $twin}
    return $net
}
set core_names {}
foreach spec [concat $nmos_core $pmos_core] {
    lappend core_names upper_[lindex $spec 0]
}
set terminals {}
foreach device $devices {
    lassign $device name model x device_row
    if {$name ni $core_names} {continue}
    foreach stripe [device_stripes $device] {
        lappend terminals [list $device_row [lindex $stripe 1] [lindex $stripe 0]]
    }
    lappend terminals [list $device_row $x gate:[lindex $device 7]]
}
foreach terminal $terminals {
    lassign $terminal terminal_row terminal_x net
    set found 0
    foreach other $terminals {
        lassign $other other_row other_x other_net
        if {$other_row == $terminal_row && abs($other_x + $terminal_x - 2 * $axis) < 0.001
            && $other_net eq [twin_of $net]} {
            set found 1
            break
        }
    }
    if {!$found} {error "core is not symmetric: $net at $terminal_x in row $terminal_row has no twin"}
}

# Mark the core region of each half, with the buffers that load the latch outputs
set core_low [expr {$axis - $core_width / 2.0 - 1.0}]
set core_high [expr {max($device_x(upper_buffer_np), $device_x(upper_buffer_nn)) + 1.5}]
set row_count $row
set row_supply {vss vss vss vdd}

# Pins: S/D stripes go down to the band below their row, gates up to the band above
set pins {}
foreach device $devices {
    lassign $device name model x row width length left gate right
    if {$left eq "dummy"} {continue}
    set terminals {}
    foreach stripe [device_stripes $device] {
        lappend terminals {*}$stripe stripe
    }
    foreach {net pin_x kind} [list {*}$terminals $gate $x gate] {
        if {$net eq "vss" || $net eq "vdd"} {continue}
        if {$kind eq "stripe"} {
            set channel $row
            set band upper
        } else {
            set channel [expr {$row + 1}]
            set band lower
        }
        if {$net in $bridged_nets} {
            if {abs($pin_x) < $core_high} {error "$net reaches into the core at $pin_x"}
            set net [expr {$pin_x > 0 ? "upper" : "lower"}]_${net}_far
        }
        lappend pins [list $net $pin_x $kind $device $channel $band]
    }
}

# Collect the bands of each net and the centre of its pins
array set net_bands {}
array set pin_sum {}
array set pin_count {}
foreach pin $pins {
    lassign $pin net pin_x kind device channel band
    if {![info exists net_bands($net)]} {
        set net_bands($net) {}
        set pin_sum($net) 0
        set pin_count($net) 0
    }
    if {[lsearch -exact $net_bands($net) $channel,$band] < 0} {lappend net_bands($net) $channel,$band}
    set pin_sum($net) [expr {$pin_sum($net) + $pin_x}]
    incr pin_count($net)
}

# Rank the bands from the bottom, for the reach of each riser
proc band_rank {key} {
    lassign [split $key ,] channel band
    return [expr {2 * $channel + ($band eq "upper")}]
}
set top_rank 1000

proc riser_reach {net} {
    global net_bands capacitor_nets top_rank
    set low $top_rank
    set high 0
    foreach key $net_bands($net) {
        set low [expr {min($low, [band_rank $key])}]
        set high [expr {max($high, [band_rank $key])}]
    }
    if {[role_of $net] in $capacitor_nets || [string match *_far $net]} {set high $top_rank}
    return [list $low $high]
}

proc riser_free {x low high} {
    global riser_x riser_span
    foreach other [array names riser_x] {
        lassign $riser_span($other) other_low other_high
        if {abs($x - $riser_x($other)) < 0.66 && $low <= $other_high && $other_low <= $high} {return 0}
    }
    return 1
}

# Choose the riser x of each net that has tracks in more than one band, reaches a capacitor or
# crosses to the bridge: fixed ones first, then the logic's from the widest reach down
array set riser_x {}
array set riser_span {}
set logic_nets {}
foreach net [lsort [array names net_bands]] {
    set role [role_of $net]
    if {[llength $net_bands($net)] < 2 && $role ni $capacitor_nets && ![string match *_far $net]} {continue}
    set sign [expr {[string match lower* $net] ? -1 : 1}]
    set riser_span($net) [riser_reach $net]
    if {[dict exists $riser_fixed $net]} {
        set riser_x($net) [dict get $riser_fixed $net]
    } elseif {[dict exists $riser_offset $role]} {
        set riser_x($net) [expr {$sign * ($axis + [dict get $riser_offset $role])}]
    } else {
        lappend logic_nets $net
    }
}
foreach net [lsort -command {apply {{a b} {
    global riser_span
    lassign $riser_span($a) a_low a_high
    lassign $riser_span($b) b_low b_high
    set order [expr {($b_high - $b_low) - ($a_high - $a_low)}]
    if {$order == 0} {return [string compare $a $b]}
    return $order
}}} $logic_nets] {
    lassign $riser_span($net) low high
    set centre [expr {round($pin_sum($net) / $pin_count($net) / 0.05) * 0.05}]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$centre + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.05}]
        if {[riser_free $x $low $high]} {break}
    }
    if {$step == 400} {error "no room for the riser of $net"}
    set riser_x($net) $x
}

# Tracks of the core nets in a fixed order, p beside n and an empty track between groups, so
# that each p net runs beside and crosses nearly the same nets as its n twin. Where a pair has
# its pins on its own half of the core, as S/D stripes do, p and n share one track split at
# the axis (p/n), which makes that band an exact mirror image.
set band_order {
    0,upper {input_p input_n}
    1,lower {qp qn thn thp}
    1,upper {input_p input_n}
    2,lower {qp qn thn thp}
    2,upper {input_p/input_n - drain_p/drain_n - out_p/out_n}
    3,lower {clk_sense out_p - out_n}
    3,upper {out_p/out_n - drain_p/drain_n}
    4,lower {clk_sense out_n - out_p}
}

proc order_index {band role} {
    global band_order
    if {![dict exists $band_order $band]} {return -1}
    set index 0
    foreach entry [dict get $band_order $band] {
        if {$role in [split $entry /]} {return $index}
        incr index
    }
    return -1
}

# Span each track over its stubs and its riser, at least 0.4 um between the outer vias
array set track_span {}
proc widen {key x} {
    global track_span
    if {[info exists track_span($key)]} {
        lassign $track_span($key) low high
        set track_span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set track_span($key) [list $x $x]
    }
}
foreach pin $pins {
    lassign $pin net pin_x kind device channel band
    widen $net,$channel,$band $pin_x
    if {[info exists riser_x($net)]} {widen $net,$channel,$band $riser_x($net)}
}

# Shared nets that switch while the comparators decide run over each core from end to end, so
# that they load the p and n sides alike
foreach key [array names track_span] {
    lassign [split $key ,] net channel band
    if {[role_of $net] ni {clk_sense qp qn thp thn}} {continue}
    if {[order_index $channel,$band [role_of $net]] < 0} {continue}
    widen $key [expr {$axis + $core_width / 2.0}]
    widen $key [expr {-$axis - $core_width / 2.0}]
}

# The latch outputs reach their buffers beyond the core. Each p and n pair on tracks of its own
# runs over its core from end to end as well and shares one span, so that within the core both
# tracks lie mirror-symmetric about the axis.
foreach key [array names track_span] {
    lassign [split $key ,] net channel band
    if {![string match *_out_p $net]} {continue}
    if {"out_p/out_n" in [dict get $band_order $channel,$band]} {continue}
    set sign [expr {[string match lower* $net] ? -1 : 1}]
    widen $key [expr {$sign * ($axis - $core_width / 2.0)}]
    set twin [string range $net 0 end-1]n,$channel,$band
    foreach x [concat $track_span($key) $track_span($twin)] {
        widen $key $x
        widen $twin $x
    }
}

foreach key [array names track_span] {
    lassign $track_span($key) low high
    if {$high - $low < 0.4} {
        set middle [expr {($low + $high) / 2.0}]
        set track_span($key) [list [expr {$middle - 0.2}] [expr {$middle + 0.2}]]
    }
}

# Every other net takes the track nearest its row where it keeps the metal3 spacing, leftmost
# span first, which keeps the risers short
proc fits {intervals low high} {
    foreach interval $intervals {
        lassign $interval other_low other_high
        if {$low < $other_high + 0.8 && $other_low < $high + 0.8} {return 0}
    }
    return 1
}

array set band_tracks {}
array set track_index {}
foreach {band order} $band_order {
    set band_tracks($band) {}
    foreach role $order {
        if {$role eq "-"} {
            lappend band_tracks($band) [list [list $core_low $core_high] [list [expr {-$core_high}] [expr {-$core_low}]]]
        } else {
            lappend band_tracks($band) {}
        }
    }
}
set free_keys {}
foreach key [lsort -command {apply {{a b} {
    global track_span
    expr {[lindex $track_span($a) 0] < [lindex $track_span($b) 0] ? -1 : 1}
}}} [array names track_span]] {
    lassign [split $key ,] net channel band
    set index [order_index $channel,$band [role_of $net]]
    if {$index >= 0} {
        lassign $track_span($key) low high
        if {![fits [lindex $band_tracks($channel,$band) $index] $low $high]} {
            error "$net overlaps its twin in band $channel,$band"
        }
        set track_index($key) $index
        lset band_tracks($channel,$band) $index end+1 $track_span($key)
    } else {
        lappend free_keys $key
    }
}
foreach key $free_keys {
    lassign [split $key ,] net channel band
    lassign $track_span($key) low high
    if {![info exists band_tracks($channel,$band)]} {set band_tracks($channel,$band) {}}
    set count [llength $band_tracks($channel,$band)]
    set index $count
    for {set candidate 0} {$candidate < $count} {incr candidate} {
        set try [expr {$band eq "upper" ? $count - 1 - $candidate : $candidate}]
        if {[fits [lindex $band_tracks($channel,$band) $try] $low $high]} {
            set index $try
            break
        }
    }
    if {$index == $count} {
        lappend band_tracks($channel,$band) [list $track_span($key)]
    } else {
        lset band_tracks($channel,$band) $index end+1 $track_span($key)
    }
    set track_index($key) $index
}

# Stack the channels and rows, then the capacitor row and the bridge
set row_height {}
for {set row 0} {$row < $row_count} {incr row} {
    set height 0
    foreach device $devices {
        if {[lindex $device 3] == $row} {
            set height [expr {max($height, [device_height $device])}]
        }
    }
    lappend row_height $height
}

array set track_y {}
array set band_y {}
set y 0
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set y [expr {$y + $channel_margin}]
    foreach band {lower upper} {
        if {![info exists band_tracks($channel,$band)]} {continue}
        set band_y($channel,$band) $y
        set y [expr {$y + $track_pitch * ([llength $band_tracks($channel,$band)] + 1)}]
    }
    set y [expr {$y - 2 * $track_pitch + 0.18 + $channel_margin}]
    if {$channel < $row_count} {
        lappend row_bottom $y
        set y [expr {$y + [lindex $row_height $channel]}]
    }
}
set capacitor_y [expr {$y + 2.2 + 1.0}]
set bridge_y [expr {$capacitor_y + 2.2 + 1.6}]
foreach key [array names track_index] {
    lassign [split $key ,] net channel band
    set track_y($key) [expr {$band_y($channel,$band) + $track_pitch * $track_index($key)}]
}

# Instance the devices
proc has_right_neighbour {device} {
    global devices
    lassign $device name model x row
    set shared_edge [expr {$x + [device_half_width $device] - 0.17}]
    foreach other $devices {
        lassign $other - - other_x other_row
        if {$other_row == $row && abs($other_x - [device_half_width $other] - $shared_edge) < 0.001} {
            return 1
        }
    }
    return 0
}

foreach device $devices {
    lassign $device name model x row width length left gate right fingers
    set cell [device_cell $model $width $length $fingers [expr {![has_right_neighbour $device]}]]
    set center_y [expr {[lindex $row_bottom $row] + [device_height $device] / 2.0}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $center_y]
}

# Find the extent of the block
set x_min 0
set x_max 0
foreach device $devices {
    set half_width [device_half_width $device]
    set x_min [expr {min($x_min, [lindex $device 2] - $half_width)}]
    set x_max [expr {max($x_max, [lindex $device 2] + $half_width)}]
}
set vss_trunk_x [expr {$x_min - 2.5}]
set vdd_trunk_x [expr {$x_max + 2.5}]

# Run supply rails along the bottom side of each row's guard rings, tied to the trunk
for {set row 0} {$row < $row_count} {incr row} {
    set y [lindex $row_bottom $row]
    set supply [lindex $row_supply $row]
    foreach device $devices {
        if {[lindex $device 3] != $row} {continue}
        set half_width [device_half_width $device]
        set x [lindex $device 2]
        rect mcon [expr {$x - $half_width}] $y [expr {$x + $half_width}] [expr {$y + 0.17}]
    }
    set trunk_x [expr {$supply eq "vss" ? $vss_trunk_x : $vdd_trunk_x}]
    rect m1 [expr {min($trunk_x - 0.5, $x_min - 0.06)}] [expr {$y - 0.03}] \
        [expr {max($trunk_x + 0.5, $x_max + 0.06)}] [expr {$y + 0.2}]
    rect m1 [expr {$trunk_x - 0.5}] [expr {$y - 0.2}] [expr {$trunk_x + 0.5}] [expr {$y + 0.4}]
    rect via1 [expr {$trunk_x - 0.4}] [expr {$y - 0.14}] [expr {$trunk_x + 0.4}] [expr {$y + 0.34}]
}

# Cover the whole PMOS row with one well, to leave no notches between rings of different height
for {set row 0} {$row < $row_count} {incr row} {
    if {[lindex $row_supply $row] ne "vdd"} {continue}
    set y [lindex $row_bottom $row]
    set low 1e9
    set high -1e9
    foreach device $devices {
        if {[lindex $device 3] != $row} {continue}
        set half_width [device_half_width $device]
        set low [expr {min($low, [lindex $device 2] - $half_width)}]
        set high [expr {max($high, [lindex $device 2] + $half_width)}]
    }
    rect nwell [expr {$low - 0.3}] [expr {$y - 0.3}] [expr {$high + 0.3}] [expr {$y + [lindex $row_height $row] + 0.3}]
}

# Tie supply sources to the rail and dummy gates to the ring, and join the gates of a folded
# device on metal1
foreach device $devices {
    lassign $device name model x row width length left gate right fingers
    set bottom [lindex $row_bottom $row]
    set diff_bottom [expr {$bottom + 0.56}]
    set diff_top [expr {$diff_bottom + $width / $fingers}]
    foreach stripe [device_stripes $device] {
        lassign $stripe net stripe_x
        if {$net in {vss vdd dummy}} {
            rect m1 [expr {$stripe_x - 0.115}] [expr {$bottom + 0.1}] [expr {$stripe_x + 0.115}] [expr {$diff_bottom + 0.01}]
        }
    }
    if {$gate eq "dummy"} {
        rect li [expr {$x - 0.085}] [expr {$diff_top + 0.3}] [expr {$x + 0.085}] [expr {$diff_top + 0.75}]
    }
    if {$fingers > 1} {
        set reach [expr {($fingers - 1) * [stripe_offset $length] + 0.23}]
        set pad [expr {$diff_top + [gate_gap $model]}]
        rect m1 [expr {$x - $reach}] $pad [expr {$x + $reach}] [expr {$pad + 0.23}]
    }
}

# Drop a stub from each pin to its track
foreach pin $pins {
    lassign $pin net pin_x kind device channel band
    lassign $device name model x row width length left gate right fingers
    set width [expr {$width / $fingers}]
    set y_track $track_y($net,$channel,$band)
    set bottom [lindex $row_bottom $row]
    set diff_bottom [expr {$bottom + 0.56}]
    set diff_top [expr {$diff_bottom + $width}]
    if {$kind eq "stripe"} {
        set y_pin [expr {$diff_bottom + $width / 2.0}]
        rect m1 [expr {$pin_x - 0.13}] [expr {$y_pin - 0.16}] [expr {$pin_x + 0.13}] [expr {$y_pin + 0.16}]
        rect via1 [expr {$pin_x - 0.13}] [expr {$y_pin - 0.13}] [expr {$pin_x + 0.13}] [expr {$y_pin + 0.13}]
        rect m2 [expr {$pin_x - 0.14}] [expr {$y_track - 0.19}] [expr {$pin_x + 0.14}] [expr {$y_pin + 0.17}]
    } else {
        set y_pin [expr {$diff_top + [gate_gap $model]}]
        rect m1 [expr {$pin_x - 0.16}] $y_pin [expr {$pin_x + 0.16}] [expr {$y_pin + 0.26}]
        rect via1 [expr {$pin_x - 0.13}] $y_pin [expr {$pin_x + 0.13}] [expr {$y_pin + 0.26}]
        rect m2 [expr {$pin_x - 0.14}] [expr {$y_pin - 0.03}] [expr {$pin_x + 0.14}] [expr {$y_track + 0.19}]
    }
    rect via2 [expr {$pin_x - 0.14}] [expr {$y_track - 0.14}] [expr {$pin_x + 0.14}] [expr {$y_track + 0.14}]
}

# Draw one metal4 riser a net, through every band that holds one of its tracks
set risers {}
foreach net [lsort [array names riser_x]] {
    set x $riser_x($net)
    set low 1e9
    set high -1e9
    foreach key $net_bands($net) {
        set y $track_y($net,$key)
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    if {[role_of $net] in $capacitor_nets} {set high $capacitor_y}

    # Give the risers of a core pair the same reach, so that each runs beside its neighbours
    # for as long as its twin does
    if {[dict exists $riser_offset [role_of $net]]} {
        foreach key $net_bands([twin_of $net]) {
            set y $track_y([twin_of $net],$key)
            set low [expr {min($low, $y)}]
            set high [expr {max($high, $y)}]
        }
    }
    regsub {^(upper|lower)_(.*)_far$} $net {\2} bridged
    set bridge_index [lsearch -exact $bridged_nets $bridged]
    if {$bridge_index >= 0} {
        set high [expr {$bridge_y + $track_pitch * $bridge_index}]
        rect via3 [expr {$x - 0.16}] [expr {$high - 0.16}] [expr {$x + 0.16}] [expr {$high + 0.16}]
    }
    rect m4 [expr {$x - 0.17}] [expr {$low - 0.17}] [expr {$x + 0.17}] [expr {$high + 0.17}]
    lappend risers [list $net $x $low $high]
}

# Draw the bridge tracks from the far riser of one half to that of the other
foreach net $bridged_nets {
    set y [expr {$bridge_y + $track_pitch * [lsearch -exact $bridged_nets $net]}]
    set low $riser_x(lower_${net}_far)
    set high $riser_x(upper_${net}_far)
    rect m3 [expr {$low - 0.25}] [expr {$y - 0.18}] [expr {$high + 0.25}] [expr {$y + 0.18}]
}

# Stop on two risers closer than the metal4 pitch
foreach first $risers {
    foreach second $risers {
        lassign $first net_a x_a low_a high_a
        lassign $second net_b x_b low_b high_b
        if {$net_a >= $net_b} {continue}
        if {abs($x_a - $x_b) < 0.66 && $low_a - 0.64 < $high_b && $low_b - 0.64 < $high_a} {
            error "risers of $net_a and $net_b collide"
        }
    }
}

# Draw the tracks on metal3
foreach key [array names track_span] {
    lassign [split $key ,] net channel band
    lassign $track_span($key) low high
    set y $track_y($key)
    rect m3 [expr {$low - 0.25}] [expr {$y - 0.18}] [expr {$high + 0.25}] [expr {$y + 0.18}]
}

# Place the latch-node capacitors over the core, bottom plates joined to the ground trunk
set capacitor_cell qcore_cap_mim_m3_1_w4_l4
load $capacitor_cell -silent
box values 0 0 0 0
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 4
dict set params l 4
sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
load qcore -silent

foreach riser $risers {
    lassign $riser net x
    if {[role_of $net] ni $capacitor_nets} {continue}
    set sign [expr {[string match lower* $net] ? -1 : 1}]
    set offset [dict get $riser_offset [role_of $net]]
    set outward [expr {$sign * ($offset > 0 ? 1 : -1)}]
    set center_x [expr {$x + 0.5 * $outward}]
    box 0 0 0 0
    if {$outward > 0} {
        getcell $capacitor_cell h child 0 0 parent [um $center_x] [um $capacitor_y]
    } else {
        getcell $capacitor_cell child 0 0 parent [um $center_x] [um $capacitor_y]
    }
}
rect m3 [expr {$vss_trunk_x - 0.5}] [expr {$capacitor_y - 2.2}] [expr {0.5 - $vss_trunk_x}] [expr {$capacitor_y + 2.2}]
rect via2 [expr {$vss_trunk_x - 0.4}] [expr {$capacitor_y - 0.5}] [expr {$vss_trunk_x + 0.4}] [expr {$capacitor_y + 0.5}]

# Draw the supply trunks on metal2
set top_y [expr {$bridge_y + $track_pitch * ([llength $bridged_nets] - 1) + 0.18 + 0.6}]
rect m2 [expr {$vss_trunk_x - 0.5}] 0 [expr {$vss_trunk_x + 0.5}] $top_y
rect m2 [expr {$vdd_trunk_x - 0.5}] 0 [expr {$vdd_trunk_x + 0.5}] $top_y

# Label the ports, and the SR latch inputs and output flip-flop masters so that they keep their
# names in the extraction
proc net_label {net layer x1 y1 x2 y2 {port 1}} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    if {$port} {port make}
}

proc track_label {net {port 1}} {
    global track_span track_y
    set key [lindex [lsort [array names track_span $net,*]] 0]
    set y $track_y($key)
    set x [lindex $track_span($key) 0]
    net_label $net m3 [expr {$x - 0.24}] [expr {$y - 0.1}] [expr {$x - 0.18}] [expr {$y + 0.1}] $port
}

net_label vss m2 [expr {$vss_trunk_x - 0.5}] 0 [expr {$vss_trunk_x + 0.5}] 1
net_label vdd m2 [expr {$vdd_trunk_x - 0.5}] 0 [expr {$vdd_trunk_x + 0.5}] 1
foreach net {clk qp qn thp thn upper lower upper_held lower_held
             upper_captured upper_captured_b lower_captured lower_captured_b} {
    track_label $net
}
foreach net $bridged_nets {
    set y [expr {$bridge_y + $track_pitch * [lsearch -exact $bridged_nets $net]}]
    set x $riser_x(lower_${net}_far)
    net_label $net m3 [expr {$x + 0.3}] [expr {$y - 0.1}] [expr {$x + 0.36}] [expr {$y + 0.1}]
}
foreach net {upper_set_b upper_reset_b lower_set_b lower_reset_b upper_master lower_master} {
    track_label $net 0
}

# Write the layout
puts "qcore: [llength $devices] devices, [llength $risers] risers, block [format %.1f [expr {$vdd_trunk_x - $vss_trunk_x + 1}]] x [format %.1f $top_y] um"
gds write $build_dir/qcore.gds
quit -noprompt
