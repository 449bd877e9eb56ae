# Quantizer core layout

set build_dir build/layout
file mkdir $build_dir

# Routing pitches (um)
set track_pitch 0.7
set channel_margin 0.6

proc um {value} {
    return "[format %.3f [expr {round($value / 0.005) * 0.005}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Device geometry of the kit generator, with its guard ring and a top gate contact only
proc ring_half_width {length {fingers 1}} {
    set half_width [expr {$length > 0.3 ? 1.05 : 0.875}]
    return [expr {$half_width + ($fingers - 1) * [stripe_offset $length]}]
}

proc stripe_offset {length} {
    if {$length > 0.3} {return 0.395}
    return 0.22
}

proc ring_height {model width} {
    return [expr {$width + ($model eq "pfet" ? 1.48 : 1.43)}]
}

# Gap from the top of the diffusion to the gate contact
proc gate_gap {model} {
    return [expr {$model eq "pfet" ? 0.205 : 0.16}]
}

# Draw each device size once into its own cell
# A ring overlaps the left side of its right neighbour, so it gets right-side contacts only where
# there is no neighbour, or the two rows of contacts would be too close.
proc device_cell {model width length fingers right_contacts} {
    set name [string map {. p} "qcore_${model}_w${width}_l${length}_f${fingers}_r${right_contacts}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        set params [sky130::sky130_fd_pr__${model}_01v8_defaults]
        dict set params w [expr {$width / $fingers}]
        dict set params l $length
        dict set params nf $fingers
        dict set params topc 1
        dict set params botc 0
        dict set params grc $right_contacts
        sky130::sky130_fd_pr__${model}_01v8_draw $params
        load qcore -silent
    }
    return $name
}

# Map a token to the net name of one half
proc net_of {token side} {
    switch -- $token {
        vss - vdd - clk - clk_n - clk_sense - clk_retime - clkb - qp - qn - dummy {return $token}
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

# Device lists: {name model width length inner gate outer ?fingers?}, inner being the stripe nearer
# the spine. A device of two fingers (L = 0.5 um only, where the kit puts every gate contact on
# top) has its first net on both edges and its second in the middle.
# Each comparator core is mirror-symmetric about its own axis, p side inner and n side outer,
# and its logic lies beyond it, away from the spine.
set quad_unit {nfet 4 0.5}
set quad_rows {
    {{dummy_a dummy} {signal_p input_p qp vss} {signal_n input_n qn vss}
     {threshold_p vss threshold_p_gate input_p} {threshold_n vss threshold_n_gate input_n} {dummy_b dummy}}
    {{dummy_c dummy} {threshold_n input_n threshold_n_gate vss} {threshold_p input_p threshold_p_gate vss}
     {signal_n vss qn input_n} {signal_p vss qp input_p} {dummy_d dummy}}
}

set nmos_core {
    {latch_np nfet 4 0.5 drain_p out_n out_p 2}
    {switch_p nfet 4 0.5 input_p clk_sense drain_p 2}
    {switch_n nfet 4 0.5 input_n clk_sense drain_n 2}
    {latch_nn nfet 4 0.5 drain_n out_p out_n 2}
}

set nmos_logic {
    {buffer_pn nfet 0.42 0.15 buffer_p out_p vss}
    {buffer_nn nfet 0.42 0.15 buffer_n out_n vss}
    {set_drivern nfet 0.42 0.15 set_b buffer_p vss}
    {reset_drivern nfet 0.42 0.15 reset_b buffer_n vss}
    {set_nb nfet 1 0.15 vss set_b set_stack}
    {set_na nfet 1 0.15 set_stack held_b held}
    {reset_na nfet 1 0.15 held_b held reset_stack}
    {reset_nb nfet 1 0.15 reset_stack reset_b vss}
    {master_passn nfet 0.42 0.15 held clk_retime master}
    {master_holdn nfet 0.42 0.15 master clkb master_feedback}
    {master_invn nfet 0.42 0.15 master_b master vss}
    {master_keepn nfet 0.42 0.15 master_feedback master_b vss}
    {slave_passn nfet 0.42 0.15 master_b clkb slave}
    {slave_holdn nfet 0.42 0.15 slave clk_retime slave_feedback}
    {slave_invn nfet 0.42 0.15 slave_b slave vss}
    {slave_keepn nfet 0.42 0.15 slave_feedback slave_b vss}
    {outn nfet 1 0.15 out slave vss}
}

set pmos_core {
    {reset_drain_p pfet 1 0.15 drain_p clk_sense vdd}
    {reset_out_p pfet 1 0.15 vdd clk_sense out_p}
    {latch_pp pfet 4 0.5 vdd out_n out_p 2}
    {latch_pn pfet 4 0.5 vdd out_p out_n 2}
    {reset_out_n pfet 1 0.15 out_n clk_sense vdd}
    {reset_drain_n pfet 1 0.15 vdd clk_sense drain_n}
}

set pmos_logic {
    {buffer_pp pfet 0.84 0.15 buffer_p out_p vdd}
    {buffer_np pfet 0.84 0.15 buffer_n out_n vdd}
    {set_driverp pfet 0.84 0.15 set_b buffer_p vdd}
    {reset_driverp pfet 0.84 0.15 reset_b buffer_n vdd}
    {set_pb pfet 1 0.15 vdd set_b held}
    {set_pa pfet 1 0.15 held held_b vdd}
    {reset_pa pfet 1 0.15 vdd held held_b}
    {reset_pb pfet 1 0.15 held_b reset_b vdd}
    {master_passp pfet 0.42 0.15 held clkb master}
    {master_holdp pfet 0.42 0.15 master clk_retime master_feedback}
    {master_invp pfet 0.84 0.15 master_b master vdd}
    {master_keepp pfet 0.42 0.15 master_feedback master_b vdd}
    {slave_passp pfet 0.42 0.15 master_b clk_retime slave}
    {slave_holdp pfet 0.42 0.15 slave clkb slave_feedback}
    {slave_invp pfet 0.84 0.15 slave_b slave vdd}
    {slave_keepp pfet 0.42 0.15 slave_feedback slave_b vdd}
    {outp pfet 2 0.15 out slave vdd}
}

# Clock spine, left to right: {name model width length left gate right}
set nmos_spine {
    {clkbn nfet 1 0.15 clkb clk_retime vss}
    {clkretimen nfet 1 0.15 clk_retime clk_n vss}
    {clkinn nfet 1 0.15 clk_n clk vss}
    {clksensen_a nfet 2 0.15 clk_sense clk_n vss}
    {clksensen_b nfet 2 0.15 vss clk_n clk_sense}
}
set pmos_spine {
    {clkbp pfet 2 0.15 clkb clk_retime vdd}
    {clkretimep pfet 2 0.15 clk_retime clk_n vdd}
    {clkinp pfet 2 0.15 clk_n clk vdd}
    {clksensep_a pfet 2 0.15 clk_sense clk_n vdd}
    {clksensep_b pfet 2 0.15 vdd clk_n clk_sense}
    {clksensep_c pfet 2 0.15 clk_sense clk_n vdd}
    {clksensep_d pfet 2 0.15 vdd clk_n clk_sense}
}

# Risers of the nets with tracks in more than one band: the core's at an offset from its axis
# (mirrored p to n), the logic's at the centre of one of its devices, the shared nets at a fixed x
set riser_offset {
    input_p -0.35 input_n 0.35 out_p -1.4 out_n 1.4 drain_p -2.6 drain_n 2.6
}
set riser_device {
    clk_retime_far master_holdn clkb_far slave_holdn
    buffer_p buffer_pn buffer_n buffer_nn set_b set_drivern reset_b reset_drivern held set_na
    held_b reset_na master master_passn master_b master_invn master_feedback master_keepn
    slave slave_passn slave_b slave_invn slave_feedback slave_keepn out outn
}
set riser_fixed {
    qp -1.5 qn -0.5 thp 0.5 thn 1.5
    clkb -1.4 clk_retime -0.7 clk 0 clk_n 0.7 clk_sense 1.4
}

# Nets that run up to the latch-node capacitors
set capacitor_nets {drain_p drain_n}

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

# Stripes as {net x}: a folded device has its first net on both edges and its second in the middle
proc device_stripes {device} {
    lassign $device name model x row width length left gate right fingers
    set offset [stripe_offset $length]
    if {$fingers == 2} {
        return [list [list $left [expr {$x - 2 * $offset}]] [list $right $x] [list $left [expr {$x + 2 * $offset}]]]
    }
    return [list [list $left [expr {$x - $offset}]] [list $right [expr {$x + $offset}]]]
}

proc place_half {specs row start side {overlap 0}} {
    set direction [expr {$side eq "upper" ? 1 : -1}]
    set edge $start
    foreach spec $specs {
        lassign $spec name model width length inner gate outer fingers
        if {$fingers eq ""} {set fingers 1}
        set half_width [ring_half_width $length $fingers]
        set x [expr {$edge + $direction * ($half_width - $overlap)}]
        set edge [expr {$x + $direction * $half_width}]
        set overlap 0.17
        set inner [net_of $inner $side]
        set outer [net_of $outer $side]
        set gate [net_of $gate $side]
        if {$direction > 0 || $fingers == 2} {
            add_device ${side}_$name $model $width $length $x $row $inner $gate $outer $fingers
        } else {
            add_device ${side}_$name $model $width $length $x $row $outer $gate $inner $fingers
        }
    }
    return $edge
}

proc place_spine {specs row} {
    set total 0
    foreach spec $specs {
        set total [expr {$total + 2 * [ring_half_width [lindex $spec 3] [expr {[llength $spec] > 7 ? [lindex $spec 7] : 1}]] - 0.17}]
    }
    set edge [expr {-($total + 0.17) / 2.0}]
    set overlap 0
    foreach spec $specs {
        lassign $spec name model width length left gate right fingers
        if {$fingers eq ""} {set fingers 1}
        set half_width [ring_half_width $length $fingers]
        set x [expr {$edge + $half_width - $overlap}]
        set edge [expr {$x + $half_width}]
        set overlap 0.17
        add_device $name $model $width $length $x $row $left $gate $right $fingers
    }
    return $edge
}

proc row_width {specs} {
    set total 0.17
    foreach spec $specs {
        set total [expr {$total + 2 * [ring_half_width [lindex $spec 3] [expr {[llength $spec] > 7 ? [lindex $spec 7] : 1}]] - 0.17}]
    }
    return $total
}

load qcore -silent

# Expand the quads into row specs
set quad_specs {}
set row 0
foreach quad $quad_rows {
    set specs {}
    foreach unit $quad {
        set name [lindex $unit 0]
        if {[lindex $unit 1] eq "dummy"} {
            lappend specs [list $name {*}$quad_unit dummy dummy dummy]
        } else {
            lappend specs [list ${name}@$row {*}$quad_unit {*}[lrange $unit 1 end]]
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

# Mark the core region of each half, with the buffers that load the latch outputs
set core_low [expr {$axis - $core_width / 2.0 - 1.0}]
set core_high [expr {max($device_x(upper_buffer_np), $device_x(upper_buffer_nn)) + 1.5}]
set row_count $row
set row_supply {vss vss vss vdd}

# Pins: S/D stripes go down to the band below their row, gates up to the band above.
# The flip-flop clocks switch while the comparators decide, so they must not run beside the latch
# outputs. Their pins in the logic get a net of their own here, joined to the spine over the
# capacitors by a bridge track far above the core.
set bridged_nets {clk_retime clkb}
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
        if {$net in $bridged_nets && abs($pin_x) > $core_high} {
            set net [expr {$pin_x > 0 ? "upper" : "lower"}]_${net}_far
        }
        lappend pins [list $net $pin_x $kind $device $channel $band]
    }
}

# Collect the bands of each net
array set net_bands {}
foreach pin $pins {
    lassign $pin net pin_x kind device channel band
    if {![info exists net_bands($net)]} {set net_bands($net) {}}
    if {[lsearch -exact $net_bands($net) $channel,$band] < 0} {lappend net_bands($net) $channel,$band}
}

# Choose the riser x of each net that has tracks in more than one band or reaches a capacitor
array set riser_x {}
foreach net [lsort [array names net_bands]] {
    set role [role_of $net]
    set to_capacitor [expr {[lsearch -exact $capacitor_nets $role] >= 0}]
    if {[llength $net_bands($net)] < 2 && !$to_capacitor} {continue}
    set sign [expr {[string match lower* $net] ? -1 : 1}]
    if {[dict exists $riser_fixed $net]} {
        set riser_x($net) [dict get $riser_fixed $net]
    } elseif {[dict exists $riser_offset $role]} {
        set riser_x($net) [expr {$sign * ($axis + [dict get $riser_offset $role])}]
    } elseif {[dict exists $riser_device $role]} {
        set side [expr {$sign > 0 ? "upper" : "lower"}]
        set riser_x($net) $device_x(${side}_[dict get $riser_device $role])
    } else {
        error "net $net needs a riser"
    }
}

# Tracks of the core nets in a fixed order, p beside n and an empty track between groups, so
# that each p net runs beside and crosses nearly the same nets as its n twin
set band_order {
    0,upper {input_p input_n}
    1,lower {qp qn thp thn}
    1,upper {input_p input_n}
    2,lower {qp qn thp thn}
    2,upper {out_p out_n - drain_p drain_n - input_p input_n}
    3,lower {out_p clk_sense out_n}
    3,upper {out_p out_n - drain_p drain_n}
    4,lower {out_p clk_sense out_n}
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
    if {![dict exists $band_order $channel,$band]} {continue}
    if {[role_of $net] ni [dict get $band_order $channel,$band]} {continue}
    widen $key [expr {$axis + $core_width / 2.0}]
    widen $key [expr {-$axis - $core_width / 2.0}]
}

# The latch outputs reach their buffers beyond the core, so each p and n pair shares one span
foreach key [array names track_span] {
    lassign [split $key ,] net channel band
    if {![string match *_out_p $net]} {continue}
    set twin [string range $net 0 end-1]n,$channel,$band
    if {![info exists track_span($twin)]} {continue}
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
    set index -1
    if {[dict exists $band_order $channel,$band] && [role_of $net] ne "-"} {
        set index [lsearch -exact [dict get $band_order $channel,$band] [role_of $net]]
    }
    if {$index >= 0} {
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

# Stack the channels and rows, then the bridge and the capacitor row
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
set bridge_y [expr {$y + 2.2}]
set capacitor_y [expr {$bridge_y + $track_pitch * ([llength $bridged_nets] - 1) + 0.18 + 1.6 + 2.2}]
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

# Tie supply sources to the rail and dummy gates to the ring, and join the two gates of a folded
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
    if {$fingers == 2} {
        set reach [expr {[stripe_offset $length] + 0.23}]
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
    if {[lsearch -exact $capacitor_nets [role_of $net]] >= 0} {set high $capacitor_y}
    regsub {_far$} [role_of $net] {} bridged
    set bridge_index [lsearch -exact $bridged_nets $bridged]
    if {$bridge_index >= 0} {
        set high [expr {$bridge_y + $track_pitch * $bridge_index}]
        rect via3 [expr {$x - 0.16}] [expr {$high - 0.16}] [expr {$x + 0.16}] [expr {$high + 0.16}]
    }
    rect m4 [expr {$x - 0.17}] [expr {$low - 0.17}] [expr {$x + 0.17}] [expr {$high + 0.17}]
    lappend risers [list $net $x $low $high]
}

# Draw the bridge tracks from the far riser of one half to that of the other
foreach net $bridged_nets index {0 1} {
    set y [expr {$bridge_y + $track_pitch * $index}]
    set reach [expr {abs($riser_x(upper_${net}_far))}]
    rect m3 [expr {-$reach - 0.25}] [expr {$y - 0.18}] [expr {$reach + 0.25}] [expr {$y + 0.18}]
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

# Place the latch-node capacitors above the bridge, bottom plates joined to the ground trunk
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
    if {[lsearch -exact $capacitor_nets [role_of $net]] < 0} {continue}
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
set top_y [expr {$capacitor_y + 2.2}]
rect m2 [expr {$vss_trunk_x - 0.5}] 0 [expr {$vss_trunk_x + 0.5}] $top_y
rect m2 [expr {$vdd_trunk_x - 0.5}] 0 [expr {$vdd_trunk_x + 0.5}] $top_y

# Label the ports
proc port_label {net layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make
}

port_label vss m2 [expr {$vss_trunk_x - 0.5}] 0 [expr {$vss_trunk_x + 0.5}] 1
port_label vdd m2 [expr {$vdd_trunk_x - 0.5}] 0 [expr {$vdd_trunk_x + 0.5}] 1
foreach net {clk qp qn thp thn upper lower upper_held lower_held} {
    set key [lindex [lsort [array names track_span $net,*]] 0]
    lassign [split $key ,] net channel band
    set y $track_y($key)
    set x [lindex $track_span($key) 0]
    port_label $net m3 [expr {$x - 0.24}] [expr {$y - 0.1}] [expr {$x - 0.18}] [expr {$y + 0.1}]
}

# Write the layout
puts "qcore: [llength $devices] devices, [llength $risers] risers, block [format %.1f [expr {$vdd_trunk_x - $vss_trunk_x + 1}]] x [format %.1f $top_y] um"
gds write $build_dir/qcore.gds
quit -noprompt
