# ==============================================================================
# read_path.tcl : Magic layout of one column's read path
# ==============================================================================

set out_dir [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "build/gds"}]
if {![file isdirectory $out_dir]} {
    puts stderr "read_path.tcl: no output folder $out_dir"
    exit 1
}

# ------------------------------------------------------------------------------
# Row template (um)
# ------------------------------------------------------------------------------
# All four cells share one height, with VSS along the bottom edge and VDD
# along the top, and abut side by side. NMOS diffusion starts at NMOS_Y and
# PMOS diffusion ends at PMOS_Y unless a cell says otherwise.

set H       10.5
set RAIL    0.48
set NMOS_Y  1.1
set PMOS_Y  9.4
set NWELL_Y 6.2

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# metal 1 to metal 2, metal 1 sized for minimum area
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# local interconnect to metal 1
proc mcon {x y} {
    rect m1 [expr {$x - 0.185}] [expr {$y - 0.115}] [expr {$x + 0.185}] [expr {$y + 0.115}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# local interconnect to metal 2
proc li_to_m2 {x y} {
    via1 $x $y
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# metal 2 to metal 3
proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# port label on top-cell metal
proc pin {name layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Each device comes from the PDK generator with its gate contacts on the side
# given ("top", "bottom" or "both"). The generator centres the device's
# bounding box, gate contacts included, on its origin, so with contacts on
# one side the diffusion sits off centre by half the difference between a
# contact row and a bare gate end (0.155 um NMOS, 0.18 um PMOS). Gate
# contacts stop at local interconnect, so source and drain strips on metal 1
# can run across the contact rows.

proc device {name model x y w l nf side} {
    global devices
    set topc [expr {$side ne "bottom"}]
    set botc [expr {$side ne "top"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf guard 0 topc $topc botc $botc viagate 0]

    set pfet [string match pfet* $model]
    set shift [expr {$pfet ? 0.18 : 0.155}]
    if {$side eq "top"} {
        set oy [expr {$y + $shift}]
    } elseif {$side eq "bottom"} {
        set oy [expr {$y - $shift}]
    } else {
        set oy $y
    }
    box values [um $x] [um $oy] [um $x] [um $oy]
    getcell $cell child 0 0
    identify $name

    set hl [expr {$l / 2.0}]
    set he [expr {($nf > 1 && $hl < 0.0925) ? 0.0925 : $hl}]
    dict set devices $name [dict create x $x y $y w $w l $l nf $nf \
        pitch [expr {2.0 * ($he + 0.145)}] pad [expr {$pfet ? 0.32 : 0.275}]]
}

proc dev {name key} {
    global devices
    return [dict get $devices $name $key]
}

# x of contact k from the left
proc sd {name k} {
    set nf [dev $name nf]
    return [expr {[dev $name x] + ($k - $nf / 2.0) * [dev $name pitch]}]
}

# x of gate k from the left
proc gate {name k} {
    return [expr {[sd $name $k] + [dev $name pitch] / 2.0}]
}

proc top {name} {
    return [expr {[dev $name y] + [dev $name w] / 2.0}]
}

proc bottom {name} {
    return [expr {[dev $name y] - [dev $name w] / 2.0}]
}

# gate contact rows
proc pad_top {name} {
    return [expr {[top $name] + [dev $name pad]}]
}

proc pad_bottom {name} {
    return [expr {[bottom $name] - [dev $name pad]}]
}

# gate bar on local interconnect
proc gate_bar {name side k1 k2 {last ""}} {
    if {$last eq ""} {set last $name}
    set y [expr {$side eq "top" ? [pad_top $name] : [pad_bottom $name]}]
    rect li [expr {[gate $name $k1] - 0.175}] [expr {$y - 0.085}] \
        [expr {[gate $last $k2] + 0.175}] [expr {$y + 0.085}]
    return $y
}

# source or drain strip to a rail
proc to_rail {name k rail} {
    global H RAIL
    set x [sd $name $k]
    if {$rail eq "VSS"} {
        rect m1 [expr {$x - 0.115}] [expr {$RAIL / 2.0}] [expr {$x + 0.115}] [bottom $name]
    } else {
        rect m1 [expr {$x - 0.115}] [top $name] [expr {$x + 0.115}] [expr {$H - $RAIL / 2.0}]
    }
}

# ------------------------------------------------------------------------------
# Rails, taps and wells
# ------------------------------------------------------------------------------

proc vss_rail {width {tap 1}} {
    global RAIL
    rect m1 0 0 $width $RAIL
    if {$tap} {
        rect psd 0.14 0.08 [expr {$width - 0.14}] 0.40
        rect psc 0.3 0.155 [expr {$width - 0.3}] 0.325
        rect li 0.22 0.155 [expr {$width - 0.22}] 0.325
        rect mcon 0.3 0.155 [expr {$width - 0.3}] 0.325
    }
}

proc vdd_rail {width} {
    global H RAIL NWELL_Y
    rect nwell 0 $NWELL_Y $width [expr {$H + 0.12}]
    rect m1 0 [expr {$H - $RAIL}] $width $H
    rect nsd 0.2 [expr {$H - 0.40}] [expr {$width - 0.2}] [expr {$H - 0.08}]
    rect nsc 0.36 [expr {$H - 0.325}] [expr {$width - 0.36}] [expr {$H - 0.155}]
    rect li 0.28 [expr {$H - 0.325}] [expr {$width - 0.28}] [expr {$H - 0.155}]
    rect mcon 0.36 [expr {$H - 0.325}] [expr {$width - 0.36}] [expr {$H - 0.155}]
}

proc begin_cell {name} {
    global devices
    set devices [dict create]
    cellname create $name
    load $name
}

proc end_cell {name} {
    global out_dir
    gds write $out_dir/$name.gds
}

# ==============================================================================
# precharge
# ==============================================================================
# The cell has no VSS port. Its VSS rail carries the neighbours' rail through
# and has no tap, so it stays an unconnected piece of metal on its own.

proc precharge {} {
    global H RAIL PMOS_Y
    begin_cell precharge
    set width 2.0

    device XMP1 pfet_01v8_lvt 1.0 [expr {$PMOS_Y - 0.5}] 1.0 0.35 1 bottom
    to_rail XMP1 1 VDD
    set y [expr {[pad_bottom XMP1] - 0.6}]
    vwire li 1.0 $y [pad_bottom XMP1] 0.17
    mcon 1.0 $y

    vss_rail $width 0
    vdd_rail $width

    pin PCH_N m1 1.0 $y
    pin LINE  m1 [sd XMP1 0] [dev XMP1 y]
    pin VDD   m1 [expr {$width / 2.0}] [expr {$H - $RAIL / 2.0}]
    end_cell precharge
}

# ==============================================================================
# sense_amp
# ==============================================================================

# The PMOS sit in a low row right above the NMOS, to keep the gate and drain
# links short. The input pair is one diffusion: a dummy, AA BBBB AA, a dummy,
# where A is a 2 um finger of XMI1 (RBL) and B one of XMI2 (VREF). Both
# devices have four fingers about one centroid, and DA and DB each get two
# inner drain diffusions. The ends are tail diffusions, and each dummy has
# the tail on its source, drain and gate, so it carries no current and LVS
# drops it. DA and DB reach the latch on metal 2 tracks of unequal length
# (DA 8.5 um, 4.8 um of it over the RBL gate bar, DB 5.9 um).

set SA_PAIR_W 2.0
set SA_PMOS_Y 4.85
set SA_NWELL_Y 4.6

# pair drain strip up to its track
proc drain_up {x y track} {
    global NMOS_Y SA_PAIR_W
    vwire m1 $x [expr {$NMOS_Y + $SA_PAIR_W}] $y
    via1 $x $track
}

# PMOS of the low row
proc low_pmos {name x w nf} {
    global SA_PMOS_Y
    device $name pfet_01v8_lvt $x [expr {$SA_PMOS_Y + $w / 2.0}] $w 0.35 $nf bottom
}

proc sense_amp {} {
    global H RAIL NMOS_Y SA_PAIR_W SA_PMOS_Y SA_NWELL_Y
    begin_cell sense_amp
    set width 16.98
    set t_track    [expr {$NMOS_Y + 0.25}]
    set out_low    [expr {$NMOS_Y + 0.75}]
    set outb_low   [expr {$NMOS_Y + 0.25}]
    set da_track   3.45
    set gate_track 3.95
    set db_track   4.45
    set se_y       4.45
    set outb_high  [expr {$SA_PMOS_Y + 1.05}]
    set out_high   [expr {$SA_PMOS_Y + 1.55}]

    # column SE inverter
    device XMNE nfet_01v8_lvt 0.8 [expr {$NMOS_Y + 0.42}] 0.84 0.35 1 top
    low_pmos XMPE 0.8 1.5 1
    to_rail XMNE 0 VSS
    to_rail XMPE 0 VDD
    vwire li 0.8 [pad_top XMNE] [pad_bottom XMPE] 0.17
    hwire li 2.9 0.35 0.8 0.17
    mcon 0.35 2.9
    vwire m1 [sd XMNE 1] [top XMNE] [bottom XMPE]

    # tail and SE bar
    device XMT nfet_01v8_lvt 3.24 [expr {$NMOS_Y + 1.5}] 3.0 0.35 4 top
    foreach k {0 2 4} {to_rail XMT $k VSS}
    hwire m1 $se_y [sd XMNE 1] 1.6 0.23
    mcon 1.6 $se_y

    # input pair
    set c0 5.18
    set pair_y [expr {$NMOS_Y + $SA_PAIR_W / 2.0}]
    device XMDL nfet_01v8_lvt [expr {$c0 + 0.32}] $pair_y $SA_PAIR_W 0.35 1 bottom
    device XMA1 nfet_01v8_lvt [expr {$c0 + 1.28}] $pair_y $SA_PAIR_W 0.35 2 top
    device XMB  nfet_01v8_lvt [expr {$c0 + 3.2}]  $pair_y $SA_PAIR_W 0.35 4 bottom
    device XMA2 nfet_01v8_lvt [expr {$c0 + 5.12}] $pair_y $SA_PAIR_W 0.35 2 top
    device XMDR nfet_01v8_lvt [expr {$c0 + 6.08}] $pair_y $SA_PAIR_W 0.35 1 bottom
    set rbl_y  [gate_bar XMA1 top 0 1 XMA2]
    set vref_y [gate_bar XMB bottom 0 3]
    set rbl_x  [expr {$c0 + 6.1}]
    hwire li $rbl_y [gate XMA2 1] $rbl_x 0.17
    foreach dummy {XMDL XMDR} {
        set y [pad_bottom $dummy]
        mcon [gate $dummy 0] $y
        hwire m1 $y [sd $dummy 0] [sd $dummy 1] 0.23
        vwire m1 [sd $dummy 0] $y [bottom $dummy]
        vwire m1 [sd $dummy 1] $y [bottom $dummy]
    }
    set t_x [list [sd XMT 1] [sd XMT 3] [sd XMDL 0] [sd XMDL 1] [sd XMA1 2] [sd XMB 2] [sd XMB 4] [sd XMA2 2] [sd XMDR 1]]
    hwire m2 $t_track [sd XMT 1] [sd XMDR 1]
    foreach x $t_x {via1 $x $t_track}

    # first-stage reset
    low_pmos XMRA [gate XMA1 1] 0.42 1
    low_pmos XMRB [gate XMB 0] 0.42 1
    to_rail XMRA 1 VDD
    rect li 1.515 [expr {$se_y - 0.16}] [expr {[gate XMRB 0] + 0.175}] [expr {[pad_bottom XMRA] + 0.085}]

    # NOR latch
    # Each NOR's input PMOS sits next to its output, so the stack's inner node
    # is held at VDD in reset. The two halves are separate diffusions for that.
    set a 12.68
    foreach {name x} {XMN2 0.32 XMN1 0.96 XMN3 2.24 XMN4 2.88} {
        device $name nfet_01v8_lvt [expr {$a + $x}] [expr {$NMOS_Y + 0.65}] 1.3 0.35 1 top
    }
    foreach {name x} {XMP2 0.32 XMP1 0.96 XMP3 2.24 XMP4 2.88} {
        low_pmos $name [expr {$a + $x}] 3.0 1
    }
    foreach {name k} {XMN2 0 XMN1 1 XMN3 0 XMN4 1} {to_rail $name $k VSS}
    to_rail XMP2 0 VDD
    to_rail XMP4 1 VDD
    foreach {n p} {XMN2 XMP2 XMN1 XMP1 XMN3 XMP3 XMN4 XMP4} {
        vwire li [gate $n 0] [pad_top $n] [pad_bottom $p] 0.17
    }

    # DA and DB to the latch
    drain_up [sd XMA1 1] [bottom XMRA] $da_track
    drain_up [sd XMA2 1] $da_track $da_track
    drain_up [sd XMB 1] [bottom XMRB] $db_track
    drain_up [sd XMB 3] $db_track $db_track
    hwire m2 $da_track [sd XMA1 1] [gate XMN3 0]
    hwire m2 $db_track [sd XMB 1] [gate XMN1 0]
    li_to_m2 [gate XMN3 0] $da_track
    li_to_m2 [gate XMN1 0] $db_track

    # OUT, closed right of the latch
    set x_out [expr {$a + 3.84}]
    via1 [sd XMN2 1] $out_low
    via1 [sd XMP1 1] $out_high
    li_to_m2 [gate XMN4 0] $gate_track
    hwire m2 $out_low [sd XMN2 1] $x_out
    hwire m2 $out_high [sd XMP1 1] $x_out
    hwire m2 $gate_track [gate XMN4 0] $x_out
    foreach y [list $out_low $gate_track $out_high] {via2 $x_out $y}
    vwire m3 $x_out $out_low $out_high 0.33

    # OUTB, closed left of the latch
    set x_outb [expr {$a - 0.55}]
    via1 [sd XMN4 0] $outb_low
    via1 [sd XMP3 0] $outb_high
    li_to_m2 [gate XMN2 0] $gate_track
    hwire m2 $outb_low $x_outb [sd XMN4 0]
    hwire m2 $outb_high $x_outb [sd XMP3 0]
    hwire m2 $gate_track $x_outb [gate XMN2 0]
    foreach y [list $outb_low $gate_track $outb_high] {via2 $x_outb $y}
    vwire m3 $x_outb $outb_low $outb_high 0.33

    vss_rail $width
    vdd_rail $width
    rect nwell 0 $SA_NWELL_Y $width [expr {$H + 0.12}]

    set x [gate XMB 1]
    mcon $rbl_x $rbl_y
    mcon $x $vref_y
    pin SEN  m1 0.35 2.9
    pin SE   m1 1.2 $se_y
    pin RBL  m1 $rbl_x $rbl_y
    pin VREF m1 $x $vref_y
    pin OUT  m2 [expr {$x_out - 0.5}] $gate_track
    pin OUTB m2 [expr {$x_outb + 0.4}] $gate_track
    pin VDD  m1 [expr {$width / 2.0}] [expr {$H - $RAIL / 2.0}]
    pin VSS  m1 [expr {$width / 2.0}] [expr {$RAIL / 2.0}]
    end_cell sense_amp
}

# ==============================================================================
# sense_xor
# ==============================================================================
# Two mirror halves about the SEN line: the RRBL inverter, XMN1 under the
# XMP1-XMP2 stack, XMN2 and XMD1 on the left, and their RRBLB twins on the
# right, with XMPC on the axis. Each half's inverter output crosses to the
# other half on metal 2, AB at 6.0 and BB at 5.5.

set XOR_AXIS 9.8

# mirror about the axis
proc xor_x {side x} {
    global XOR_AXIS
    return [expr {$side > 0 ? $x : 2.0 * $XOR_AXIS - $x}]
}

# contact index, mirrored
proc xor_k {side name k} {
    return [expr {$side > 0 ? $k : [dev $name nf] - $k}]
}

proc xor_sd {side name k} {
    return [sd $name [xor_k $side $name $k]]
}

proc xor_half {side names own_track other_track} {
    global NMOS_Y PMOS_Y
    lassign $names inv_n inv_p big stack_low stack_high small drive

    # line inverter
    device $inv_n nfet_01v8_lvt [xor_x $side 0.9] [expr {$NMOS_Y + 0.42}] 0.84 0.35 1 top
    device $inv_p pfet_01v8_lvt [xor_x $side 0.9] [expr {$PMOS_Y - 0.21}] 0.42 0.35 1 bottom
    to_rail $inv_n [xor_k $side $inv_n 0] VSS
    to_rail $inv_p [xor_k $side $inv_p 0] VDD
    set x [xor_sd $side $inv_n 1]
    vwire m1 $x [top $inv_n] [bottom $inv_p]
    via1 $x $own_track
    set line_x [xor_x $side 0.9]
    vwire li $line_x [pad_top $inv_n] [pad_bottom $inv_p] 0.17
    hwire li 3.5 $line_x [xor_x $side 0.4] 0.17
    mcon [xor_x $side 0.4] 3.5

    # line device and PMOS stack
    device $big nfet_01v8_lvt [xor_x $side 3.1] [expr {$NMOS_Y + 1.75}] 3.5 0.35 4 top
    device $stack_low  pfet_01v8_lvt [xor_x $side 2.78] [expr {$PMOS_Y - 1.5}] 3.0 0.35 1 bottom
    device $stack_high pfet_01v8_lvt [xor_x $side 3.42] [expr {$PMOS_Y - 1.5}] 3.0 0.35 1 bottom
    foreach k {0 2 4} {to_rail $big $k VSS}
    to_rail $stack_low [xor_k $side $stack_low 0] VDD
    set bar_y [pad_top $big]
    hwire li $bar_y $line_x [xor_x $side 4.06] 0.17
    vwire li [xor_x $side 3.42] $bar_y [pad_bottom $stack_high] 0.17
    set x_node [xor_sd $side $big 3]
    vwire m1 $x_node [top $big] [bottom $stack_high]

    # other half's inverter output
    set x [xor_x $side 2.78]
    vwire li $x $other_track [pad_bottom $stack_low] 0.17
    li_to_m2 $x $other_track
    device $small nfet_01v8_lvt [xor_x $side 5.42] [expr {$NMOS_Y + 0.42}] 0.84 0.35 1 top
    to_rail $small [xor_k $side $small 1] VSS
    set x [xor_x $side 5.42]
    vwire li $x [pad_top $small] $other_track 0.17
    li_to_m2 $x $other_track

    # X node to the SEN driver
    # The X track runs above the driver's gate contact row.
    set x_track 5.0
    device $drive nfet_01v8_lvt [xor_x $side 7.68] [expr {$NMOS_Y + 1.75}] 3.5 0.35 4 top
    foreach k {0 2 4} {to_rail $drive $k VSS}
    gate_bar $drive top 0 3
    set x_gate [xor_x $side 6.72]
    vwire li $x_gate [pad_top $drive] $x_track 0.17
    li_to_m2 $x_gate $x_track
    set x_small [xor_sd $side $small 0]
    vwire m1 $x_small [top $small] $x_track
    vwire m1 [xor_sd $side $big 1] [top $big] $x_track
    foreach x [list [xor_sd $side $big 1] $x_node $x_small] {via1 $x $x_track}
    hwire m2 $x_track [xor_sd $side $big 1] $x_gate
    foreach k {1 3} {via1 [sd $drive $k] [expr {$NMOS_Y + 0.5}]}
}

proc sense_xor {} {
    global H RAIL NMOS_Y PMOS_Y XOR_AXIS
    begin_cell sense_xor
    set width [expr {2.0 * $XOR_AXIS}]
    set ab_track 6.0
    set bb_track 5.5

    xor_half  1 {XMNA XMPA XMN1 XMP1 XMP2 XMN2 XMD1} $ab_track $bb_track
    xor_half -1 {XMNB XMPB XMN3 XMP3 XMP4 XMN4 XMD2} $bb_track $ab_track
    hwire m2 $ab_track [sd XMNA 1] [xor_x -1 2.78]
    hwire m2 $bb_track [sd XMNB 0] [xor_x 1 2.78]

    # SEN and its precharge
    set sen_y [expr {$NMOS_Y + 0.5}]
    device XMPC pfet_01v8_lvt [expr {$XOR_AXIS + 0.32}] [expr {$PMOS_Y - 1.0}] 2.0 0.35 1 bottom
    to_rail XMPC 1 VDD
    vwire m1 $XOR_AXIS $sen_y [bottom XMPC]
    via1 $XOR_AXIS $sen_y
    hwire m2 $sen_y [sd XMD1 1] [sd XMD2 3]
    set x [gate XMPC 0]
    set pch_x [expr {$XOR_AXIS + 0.9}]
    vwire li $x 6.6 [pad_bottom XMPC] 0.17
    hwire li 6.6 $x $pch_x 0.17
    mcon $pch_x 6.6

    vss_rail $width
    vdd_rail $width

    pin RRBL  m1 [xor_x 1 0.4] 3.5
    pin RRBLB m1 [xor_x -1 0.4] 3.5
    pin PCH_N m1 $pch_x 6.6
    pin SEN   m1 $XOR_AXIS 5.0
    pin VDD   m1 [expr {$width / 2.0}] [expr {$H - $RAIL / 2.0}]
    pin VSS   m1 [expr {$width / 2.0}] [expr {$RAIL / 2.0}]
    end_cell sense_xor
}

# ==============================================================================
# up_shifter
# ==============================================================================
# The 1.8 V PMOS sit in their own n-well on VDD18, held 1.3 um inside the
# cell's sides so that a neighbour's VDD well stays beyond the well spacing.
# VDD18 has its own rail under the top edge, and the VDD rail along the top
# edge only carries the core supply past the cell. Each limiter shares its
# drain diffusion with the cross-coupled PMOS beside it, and the limiters'
# gates reach VSS on one metal 1 line. The 12 um limiters fill the well's
# width, so the well reaches lower here than in the other cells and the
# output PMOS takes a third row under the cross-coupled pair. XB drops on
# the right to MN1 and the output gates, X on metal 2 to MN2 further left.

proc up_shifter {} {
    global H RAIL NMOS_Y
    begin_cell up_shifter
    set width   17.3
    set rail18  [expr {$H - 0.72}]
    set well_x1 1.3
    set well_x2 [expr {$width - 1.3}]
    set well_y  5.3
    set x_ml    7.79
    set x_mp    [expr {$x_ml + 6.54}]
    set upper_y 8.39
    set lower_y 7.11

    # limiters and cross-coupled PMOS
    device ML2 pfet_01v8 $x_ml $upper_y 0.42 12 1 top
    device MP2 pfet_01v8 $x_mp $upper_y 0.42 0.5 1 top
    device ML1 pfet_01v8 $x_ml $lower_y 0.42 12 1 top
    device MP1 pfet_01v8 $x_mp $lower_y 0.42 0.5 1 top
    set x [sd ML2 0]
    rect m1 [expr {$x - 0.115}] [top ML2] [expr {$x + 0.115}] $rail18
    vwire m1 $x [top ML1] [bottom ML2]
    mcon $x_ml [pad_top ML2]
    mcon $x_ml [pad_top ML1]
    vwire m1 $x_ml [expr {$RAIL / 2.0}] [pad_top ML2]

    # cross-coupled gates
    set x_x  [sd MP2 1]
    set x_xb [expr {$x_x + 0.6}]
    hwire li [pad_top MP1] [gate MP1 0] $x_x 0.17
    mcon $x_x [pad_top MP1]
    vwire m1 $x_x [pad_top MP1] [bottom MP2]
    hwire li [pad_top MP2] [gate MP2 0] $x_xb 0.17
    mcon $x_xb [pad_top MP2]

    # The strip is wide enough that the XB via leaves no metal 1 notch.
    hwire m1 $lower_y [sd MP1 1] $x_xb 0.36

    # output inverter
    set x_o 15.43
    device MPO pfet_01v8 $x_o 6.1 1.0 0.15 1 both
    device MNO nfet_01v8 $x_o 4.1 0.65 0.15 1 top
    vwire m1 $x_xb [pad_top MP2] [pad_top MPO]
    mcon $x_xb [pad_top MPO]
    hwire li [pad_top MPO] $x_xb $x_o 0.17
    vwire li $x_o [pad_top MNO] [pad_bottom MPO] 0.17
    to_rail MNO 1 VSS
    vwire m1 [sd MPO 0] [top MNO] [bottom MPO]

    # MPO's VDD18 strap runs just outside the well, clear of XB.
    set x_vdd18 [expr {$well_x2 + 0.1}]
    hwire m1 [dev MPO y] [sd MPO 1] $x_vdd18 0.23
    rect m1 [expr {$x_vdd18 - 0.115}] [dev MPO y] [expr {$x_vdd18 + 0.115}] $rail18

    # pull-downs
    set x_n2   9.9
    set x_n1   13.3
    set node_y [expr {$NMOS_Y + 1.25}]
    set in_y   4.6
    device MN2 nfet_01v8_lvt $x_n2 $node_y 2.5 0.35 3 top
    device MN1 nfet_01v8_lvt $x_n1 $node_y 2.5 0.35 3 top
    foreach name {MN1 MN2} {
        foreach k {0 2} {to_rail $name $k VSS}
        gate_bar $name top 0 2
        vwire li [gate $name 1] [pad_top $name] $in_y 0.17
        mcon [gate $name 1] $in_y
        foreach k {1 3} {via1 [sd $name $k] $node_y}
    }

    # X and XB to the pull-downs
    set x_drop_x [sd MN2 3]
    set x_track  [expr {($lower_y + $upper_y) / 2.0 + 0.15}]
    via1 $x_x $x_track
    hwire m2 $x_track $x_x $x_drop_x
    vwire m2 $x_drop_x $node_y $x_track 0.26
    hwire m2 $node_y [sd MN2 1] $x_drop_x
    via1 $x_xb $lower_y
    vwire m2 $x_xb $node_y $lower_y 0.26
    hwire m2 $node_y [sd MN1 1] $x_xb

    # rails, n-well and VDD18 tap
    vss_rail $width
    rect nwell $well_x1 $well_y $well_x2 [expr {$rail18 + 0.12}]
    rect m1 0.5 [expr {$rail18 - $RAIL}] [expr {$width - 0.5}] $rail18
    set y [expr {$rail18 - $RAIL / 2.0}]
    rect nsd [expr {$well_x1 + 0.2}] [expr {$y - 0.16}] [expr {$well_x2 - 0.2}] [expr {$y + 0.16}]
    rect nsc [expr {$well_x1 + 0.36}] [expr {$y - 0.085}] [expr {$well_x2 - 0.36}] [expr {$y + 0.085}]
    rect li [expr {$well_x1 + 0.28}] [expr {$y - 0.085}] [expr {$well_x2 - 0.28}] [expr {$y + 0.085}]
    rect mcon [expr {$well_x1 + 0.36}] [expr {$y - 0.085}] [expr {$well_x2 - 0.36}] [expr {$y + 0.085}]
    rect m1 0 [expr {$H - $RAIL}] $width $H

    pin IN    m1 [gate MN1 1] $in_y
    pin INB   m1 [gate MN2 1] $in_y
    pin Q     m1 [sd MPO 0] 5.0
    pin VDD   m1 [expr {$width / 2.0}] [expr {$H - $RAIL / 2.0}]
    pin VDD18 m1 [expr {$width / 2.0}] $y
    pin VSS   m1 [expr {$width / 2.0}] [expr {$RAIL / 2.0}]
    end_cell up_shifter
}

# ==============================================================================
# Build
# ==============================================================================

if {[catch {
    foreach cell {precharge sense_amp sense_xor up_shifter} {
        $cell
    }
} message]} {
    puts stderr "read_path.tcl: $message"
    exit 1
}
quit -noprompt
