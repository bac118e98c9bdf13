# Arbona band bank: four switched-MIM cells and the fixed capacitor, drawn on the kit's generators

# make layout runs this in build/layout. The tank centre line is x = 0, bit 0 sits at the
# bottom, and each cell has its tp MIM on the left and its tn MIM on the right.

snap internal
drc off

# The kit's search path holds an SRAM cell named bank, so search the run folder alone.
path search .
file delete -force bank.mag
load bank -silent

# drawing helpers, microns

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# Each via's metals run 0.03 past it along one axis, because the cut sits only 0.055 inside a minimum via1.
proc via1 {x y {m2axis v}} {
    square via1 $x $y 0.13
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    if {$m2axis eq "h"} {
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}
proc via2 {x y} { square via2 $x $y 0.2 }
proc via3 {x y} { square via3 $x $y 0.2 }

# m1 to m3 on a gate line
proc stack12 {x y} {
    via1 $x $y
    via2 $x $y
    square m3 $x $y 0.25
}

# m1 to m4 where a net rises to a vertical line
proc stack13 {x y} {
    stack12 $x $y
    via3 $x $y
    square m4 $x $y 0.25
}

set generated [dict create]
proc device {name gen x y params {transform {}}} {
    global generated
    set key "$gen $params"
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sky130::$gen {*}$params]
    }
    set cell [dict get $generated $key]
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um {*}$transform
    identify $name
    return $cell
}

proc pin {name layer x0 y0 x1 y1 index} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# device sets

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set mim sky130_fd_pr__cap_mim_m3_1
set switch_params {w 4.5 l 0.15 guard 1 viagb 100}
set weak_down {w 0.42 l 4 nf 1 topc 0 guard 1 viagt 100}
set weak_up {w 0.42 l 2 nf 1 botc 0 guard 1 viagb 100}
set inv_n {w 0.65 l 0.15 nf 1 topc 0 guard 1 viagt 100}
set inv_p {w 1 l 0.15 nf 1 botc 0 guard 1 viagb 100}
set inv_p15 {w 1.5 l 0.15 nf 1 botc 0 guard 1 viagb 100}

# Ring half heights and terminal offsets of the generated devices, measured from the generator's output
set hy_wd 0.84
set hy_wu 0.865
set hy_in 0.955
set hy_ip 1.155
set hy_ip15 1.405
set hy_sw 3.035

# per bit: fingers of the switch, copies of the output inverter, its pfet, MIM side
# The output inverter of bits 3 and 2 (nf = 4 and 2 in cells/bank.spice) is drawn as
# single-finger copies. LVS merges them, and the generator's multi-finger devices at
# l = 0.15 alternate their gate contacts, which leaves no room to reach every terminal.
set bits {
    0 3 1 inv_p 4.59
    1 6 1 inv_p 6.46
    2 12 2 inv_p 9.06
    3 24 4 inv_p15 12.82
}

# Columns and lines shared by every bit
set x_weak 8.9
set x_sg 4.5
set x_vss -12.5
set x_vdd 12.5
set x_voff 7.0
set x_von -7.0
set x_dp -14.0
set x_mim 16.0
set x_tank 20.0
set pitch 20.1
set y_base 2.0
set control_x {ds0 -3.15 g0 -2.25 ds1 -1.35 g1 -0.45 ds2 0.45 g2 1.35 ds3 2.25 g3 3.15}
set top_y 0

foreach {k fingers copies pdev side} $bits {
    set yp [expr {$y_base + $pitch * $k}]
    set yg [expr {$yp + 3.31}]
    set yn [expr {$yp + 11.02}]
    set ysw [expr {$yn + 1.2 + $hy_sw}]
    set t_dp [expr {$yg + 1.0}]
    set t_sg [expr {$yg + 1.9}]
    set t_gb [expr {$yg + 2.8}]
    set t_g [expr {$yg + 3.7}]
    set t_ds [expr {$yg + 4.6}]
    set t_voff [expr {$yp + 2.6}]
    set t_von [expr {$yn + 0.6}]
    set y_jog [expr {$yg + 0.3}]

    # switch
    set hx [expr {0.24 * $fingers + 0.57}]
    device xsw$k $nfet 0 $ysw [concat $switch_params nf $fingers]
    set x_first [expr {-0.24 * $fingers}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set xs [expr {$x_first + 0.48 * $i}]
        if {$i % 2 == 0} {
            rect via1 [expr {$xs - 0.13}] [expr {$ysw + 0.4}] [expr {$xs + 0.13}] [expr {$ysw + 1.8}]
        } else {
            rect via1 [expr {$xs - 0.13}] [expr {$ysw - 1.8}] [expr {$xs + 0.13}] [expr {$ysw - 0.4}]
        }
    }
    rect m2 [expr {-$hx - 1.1}] [expr {$ysw + 0.3}] [expr {-$x_first + 0.13}] [expr {$ysw + 1.9}]
    rect m2 [expr {$x_first - 0.13}] [expr {$ysw - 1.9}] [expr {$hx + 1.1}] [expr {$ysw - 0.3}]
    rect via2 [expr {-$hx - 1.0}] [expr {$ysw + 0.45}] [expr {-$hx - 0.6}] [expr {$ysw + 1.75}]
    rect via2 [expr {$hx + 0.6}] [expr {$ysw - 1.75}] [expr {$hx + 1.0}] [expr {$ysw - 0.45}]

    # switch gate: both pad rows, joined inside the ring, out to the sg line
    set x_join [expr {$x_first - 0.405}]
    set x_pads [expr {-$x_first - 0.095}]
    rect m1 [expr {$x_join - 0.13}] [expr {$ysw + 2.41}] [expr {max($x_pads, $x_sg + 0.15)}] [expr {$ysw + 2.64}]
    rect m1 [expr {$x_join - 0.13}] [expr {$ysw - 2.64}] $x_pads [expr {$ysw - 2.41}]
    vwire m1 $x_join [expr {$ysw - 2.64}] [expr {$ysw + 2.64}] 0.26
    vwire m1 $x_sg [expr {$ysw + 2.41}] [expr {$ysw + 3.65}] 0.3
    stack13 $x_sg [expr {$ysw + 3.4}]
    vwire m4 $x_sg [expr {$ysw + 3.65}] [expr {$t_sg - 0.25}] 0.5

    # drain and source nets to the MIMs and down to the weak devices
    hwire m3 [expr {-$hx - 0.5}] [expr {-$x_mim - 0.4}] [expr {$ysw + 1.1}] 1.5
    hwire m3 [expr {$hx + 0.5}] [expr {$x_mim + 0.4}] [expr {$ysw - 1.1}] 1.5
    vwire m3 $x_dp [expr {$ysw + 1.85}] [expr {$t_dp - 0.25}] 1.0
    vwire m3 [expr {-$x_dp}] [expr {$ysw - 1.85}] [expr {$t_dp - 0.25}] 1.0
    hwire m3 [expr {$x_dp - 0.5}] [expr {-$x_weak - 2.145 + 0.25}] $t_dp 0.5
    hwire m3 [expr {-$x_dp + 0.5}] [expr {$x_weak + 2.145 - 0.25}] $t_dp 0.5

    # MIM pair, bottom plates facing the switch
    # The generator puts the plate centre 0.73 left of the cell origin, and the bottom plate
    # runs 1.66 past the plate on its contact side.
    set x_cell [expr {$x_mim + $side / 2.0 + 0.93}]
    device xcp$k $mim -$x_cell $ysw [list w $side l $side]
    device xcn$k $mim $x_cell $ysw [list w $side l $side] h
    set half [expr {$side / 2.0 - 0.6}]
    rect via4 [expr {-$x_tank - 1.4}] [expr {$ysw - $half}] [expr {-$x_tank + 1.4}] [expr {$ysw + $half}]
    rect via4 [expr {$x_tank - 1.4}] [expr {$ysw - $half}] [expr {$x_tank + 1.4}] [expr {$ysw + $half}]

    # weak bias pairs, pull-down above pull-up, drains toward the MIMs
    foreach sign {-1 1} {
        set xc [expr {$sign * $x_weak}]
        set cn [expr {$yn - $hy_wd}]
        set cp [expr {$yp + $hy_wu}]
        set name [expr {$sign < 0 ? "p" : "n"}]
        device xwd$name$k $nfet $xc $cn $weak_down
        device xwu$name$k $pfet $xc $cp $weak_up
        set xdn [expr {$xc + $sign * 2.145}]
        set xsn [expr {$xc - $sign * 2.145}]
        set xdp [expr {$xc + $sign * 1.145}]
        set xsp [expr {$xc - $sign * 1.145}]
        via1 $xdn [expr {$cn + 0.155}]
        vwire m2 $xdn [expr {$cn + 0.3}] [expr {$y_jog - 0.15}] 0.3
        hwire m2 $xdn $xdp $y_jog 0.3
        vwire m2 $xdp [expr {$y_jog + 0.15}] [expr {$cp - 0.18}] 0.3
        via1 $xdp [expr {$cp - 0.18}]
        via2 $xdn $t_dp
        via1 $xsn [expr {$cn + 0.155}]
        vwire m2 $xsn [expr {$cn + 0.005}] [expr {$t_von + 0.15}] 0.3
        via2 $xsn $t_von
        via1 $xsp [expr {$cp - 0.18}]
        vwire m2 $xsp [expr {$cp - 0.33}] [expr {$t_voff + 0.15}] 0.3
        via2 $xsp $t_voff
        vwire m1 $xc [expr {$cn - 0.33}] [expr {$cp + 0.35}] 0.4
        stack12 $xc $t_ds
    }

    # gate inverters, the first on g, the rest in parallel on the switch gate
    set columns [expr {$copies + 1}]
    for {set j 0} {$j < $columns} {incr j} {
        set xc [expr {($j - ($columns - 1) / 2.0) * 2.2}]
        set dev [expr {$j == 0 ? "inv_p" : $pdev}]
        set hy_p [set hy_[string map {inv_p ip} $dev]]
        set cn [expr {$yn - $hy_in}]
        set cp [expr {$yp + $hy_p}]
        device xin$k$j $nfet $xc $cn $inv_n
        device xip$k$j $pfet $xc $cp [set $dev]
        set xl [expr {$xc - 0.22}]
        set xr [expr {$xc + 0.22}]
        set xd [expr {$xc + 0.8}]
        via1 $xl [expr {$cn + 0.155}]
        vwire m2 $xl [expr {$cn + 0.005}] [expr {$yn + 0.15}] 0.26
        via1 $xl $yn
        via1 $xr [expr {$cn + 0.155}] h
        hwire m2 [expr {$xr - 0.15}] [expr {$xd + 0.15}] [expr {$cn + 0.155}] 0.26
        via1 $xl [expr {$cp - 0.18}]
        vwire m2 $xl [expr {$cp - 0.03}] [expr {$yp - 0.15}] 0.26
        via1 $xl $yp
        via1 $xr [expr {$cp - 0.18}] h
        hwire m2 [expr {$xr - 0.15}] [expr {$xd + 0.15}] [expr {$cp - 0.18}] 0.26
        vwire m2 $xd [expr {$cp - 0.33}] [expr {$cn + 0.305}] 0.3
        vwire m1 $xc [expr {$cn - 0.445}] [expr {$cp + $hy_p - 0.515}] 0.29
        if {$j == 0} {
            stack12 $xc $t_g
            via2 $xd $t_gb
            set x_inv1 $xc
            set x_gb0 $xd
        } else {
            stack12 $xc $t_gb
            via2 $xd $t_sg
            set x_last $xc
            if {$j == 1} { set x_sg0 $xd }
            set x_sg1 $xd
        }
    }
    hwire m3 [expr {$x_gb0 - 0.25}] [expr {$x_last + 0.25}] $t_gb 0.5
    hwire m3 [expr {$x_sg0 - 0.25}] [expr {max($x_sg1, $x_sg) + 0.25}] $t_sg 0.5
    via3 $x_sg $t_sg
    square m4 $x_sg $t_sg 0.25

    # control lines from the bottom edge
    set x_ds [dict get $control_x ds$k]
    set x_g [dict get $control_x g$k]
    hwire m3 [expr {-$x_weak - 0.25}] [expr {$x_weak + 0.25}] $t_ds 0.5
    hwire m3 [expr {min($x_inv1, $x_g) - 0.25}] [expr {max($x_inv1, $x_g) + 0.25}] $t_g 0.5
    via3 $x_ds $t_ds
    via3 $x_g $t_g
    vwire m4 $x_ds 0 [expr {$t_ds + 0.25}] 0.45
    vwire m4 $x_g 0 [expr {$t_g + 0.25}] 0.45

    # bias lines of the weak pull-ups and pull-downs
    hwire m3 [expr {-$x_weak + 1.145 - 0.25}] [expr {$x_weak - 1.145 + 0.25}] $t_voff 0.5
    via3 $x_voff $t_voff
    square m4 $x_voff $t_voff 0.25
    hwire m3 [expr {$x_von - 0.25}] [expr {$x_weak - 2.145 + 0.25}] $t_von 0.5
    via3 $x_von $t_von
    square m4 $x_von $t_von 0.25

    # one nwell over the pfet row
    rect nwell [expr {-$x_weak - 1.98}] [expr {$yp - 0.265}] [expr {$x_weak + 1.98}] [expr {$yp + 2 * 1.405 + 0.265}]

    # supply bands and their rises to the vertical lines
    rect m1 [expr {$x_vss - 0.4}] [expr {$yn - 0.3}] [expr {$x_weak + 2.69}] [expr {$yn + 1.2 + 0.2}]
    rect m1 [expr {-$x_weak - 1.69}] [expr {$yp - 0.3}] [expr {$x_vdd + 0.4}] [expr {$yp + 0.3}]
    stack13 $x_vss [expr {$yn + 0.45}]
    stack13 $x_vdd $yp

    set top_y [expr {$ysw + $side / 2.0 + 0.2}]
}

# bias divider below the cells, three resistors of one kind rotated along x
# Their guard rings reach vss through the substrate, as the other devices' rings do. Each
# resistor's contact heads sit l/2 + 1 from its centre.
set pl_rt {w 0.35 l 5 nx 1 guard 1}
set pl_rb {w 0.35 l 4.5 nx 1 guard 1}
set pl_rl {w 0.69 l 1.1 nx 1 guard 1}
set rt_end 3.5
set rb_end 3.25
set rl_end 1.55
set x_rv 8.5
set x_rl -9.5
set y_rtop -2.5
set y_rbot -5.0
set y_rlow -7.5
set y_voff -3.75
device xrvt sky130_fd_pr__res_xhigh_po_0p35 $x_rv $y_rtop $pl_rt 90
device xrvb sky130_fd_pr__res_xhigh_po_0p35 $x_rv $y_rbot $pl_rb 90
device xrvl sky130_fd_pr__res_xhigh_po_0p69 $x_rl $y_rlow $pl_rl 90

# vdd to xrvt, voff from the joint of xrvt and xrvb
stack13 [expr {$x_rv + $rt_end + 0.7}] $y_rtop
rect m4 [expr {$x_rv + $rt_end + 0.45}] [expr {$y_rtop - 0.25}] [expr {$x_vdd + 0.6}] [expr {$y_rtop + 0.25}]
via1 [expr {$x_rv - $rt_end - 0.3}] $y_rtop
vwire m2 [expr {$x_rv - $rt_end - 0.3}] [expr {$y_voff - 0.15}] [expr {$y_rtop + 0.16}] 0.3
hwire m2 [expr {$x_rv - $rt_end - 0.45}] [expr {$x_rv + $rb_end + 0.45}] $y_voff 0.3
vwire m2 [expr {$x_rv + $rb_end + 0.3}] [expr {$y_rbot - 0.16}] [expr {$y_voff + 0.15}] 0.3
via1 [expr {$x_rv + $rb_end + 0.3}] $y_rbot
via2 $x_voff $y_voff
square m3 $x_voff $y_voff 0.25
via3 $x_voff $y_voff
vwire m4 $x_voff [expr {$y_voff - 0.25}] [expr {$y_base + 3 * $pitch + 2.85}] 0.5

# von from the joint of xrvb and xrvl up to every cell
stack13 [expr {$x_rv - $rb_end - 0.7}] $y_rbot
hwire m4 [expr {$x_von - 0.25}] [expr {$x_rv - $rb_end - 0.45}] $y_rbot 0.5
stack13 [expr {$x_rl + $rl_end + 0.7}] $y_rlow
hwire m4 [expr {$x_von - 0.25}] [expr {$x_rl + $rl_end + 0.95}] $y_rlow 0.5
vwire m4 $x_von [expr {$y_rlow - 0.25}] [expr {$y_base + 3 * $pitch + 11.02 + 0.85}] 0.5
stack13 [expr {$x_rl - $rl_end - 0.7}] $y_rlow
rect m4 [expr {$x_vss - 0.6}] [expr {$y_rlow - 0.25}] [expr {$x_rl - $rl_end - 0.45}] [expr {$y_rlow + 0.25}]

# supply lines
vwire m4 $x_vss [expr {$y_rlow - 0.25}] [expr {$y_base + 3 * $pitch + 12.5}] 1.2
vwire m4 $x_vdd [expr {$y_rtop - 0.25}] [expr {$y_base + 3 * $pitch + 2.5}] 1.2

# fixed capacitor on the centre line, top plate to tp
set side 7.94
set y_fix [expr {$top_y + 1.5 + $side / 2.0 + 0.2}]
device xcfix $mim 0.73 $y_fix [list w $side l $side]
set half [expr {$side / 2.0 - 0.6}]
rect via4 -3.0 [expr {$y_fix - $half}] 3.0 [expr {$y_fix + $half}]
rect m4 5.0 [expr {$y_fix - $half - 0.3}] 7.2 [expr {$y_fix + $half + 0.3}]
rect via4 5.5 [expr {$y_fix - $half}] 6.9 [expr {$y_fix + $half}]

# tank buses on metal5
set y_top [expr {$y_fix + $side / 2.0 + 0.5}]
set y_low [expr {$y_base + 12.5}]
rect m5 [expr {-$x_tank - 1.8}] $y_low [expr {-$x_tank + 1.8}] $y_top
rect m5 [expr {$x_tank - 1.8}] $y_low [expr {$x_tank + 1.8}] $y_top
rect m5 [expr {-$x_tank - 1.8}] [expr {$y_fix - $half - 0.3}] 3.4 [expr {$y_fix + $half + 0.3}]
rect m5 5.1 [expr {$y_fix - $half - 0.3}] [expr {$x_tank + 1.8}] [expr {$y_fix + $half + 0.3}]

# ports, in the schematic's order
pin tp m5 [expr {-$x_tank - 1.8}] [expr {$y_top - 1.6}] [expr {-$x_tank + 1.8}] $y_top 1
pin tn m5 [expr {$x_tank - 1.8}] [expr {$y_top - 1.6}] [expr {$x_tank + 1.8}] $y_top 2
set index 3
foreach name {g3 g2 g1 g0 ds3 ds2 ds1 ds0} {
    set x [dict get $control_x $name]
    pin $name m4 [expr {$x - 0.225}] 0 [expr {$x + 0.225}] 0.45 $index
    incr index
}
pin vdd m4 [expr {$x_vdd - 0.6}] 0 [expr {$x_vdd + 0.6}] 1.2 11
pin vss m4 [expr {$x_vss - 0.6}] 0 [expr {$x_vss + 0.6}] 1.2 12

select top cell
gds write bank.gds
quit -noprompt
