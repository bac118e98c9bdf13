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

# internal net names, so that benches can probe them in the extracted netlist
proc tag {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# device sets

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set mim sky130_fd_pr__cap_mim_m3_1
set switch_params {w 4.5 l 0.15 guard 1 viagb 100}
set bias_short {w 0.42 l 0.15 nf 1 topc 0 guard 1}
set pull_up {w 0.35 l 10.4 nx 1 guard 1}
set inv_n {w 0.65 l 0.15 nf 1 topc 0 guard 1 viagt 100}
set inv_p {w 1 l 0.15 nf 1 botc 0 guard 1 viagb 100}
set inv_p15 {w 1.5 l 0.15 nf 1 botc 0 guard 1 viagb 100}

# Ring half heights and terminal offsets of the generated devices, measured from the generator's output
set hy_in 0.955
set hy_ip 1.155
set hy_ip15 1.405
set hy_sw 3.035

# per bit: fingers of the switch, copies of the output inverter, its pfet, MIM side,
# charge MIM side, gate resistor width and length
# The output inverter of bits 3 and 2 (nf = 4 and 2 in cells/bank.spice) is drawn as
# single-finger copies. LVS merges them, and the generator's multi-finger devices at
# l = 0.15 alternate their gate contacts, which leaves no room to reach every terminal.
set bits {
    0 3 1 inv_p 4.59 1.94 0.35 4.1
    1 6 1 inv_p 6.46 2.82 0.35 2
    2 12 2 inv_p 9.06 3.17 0.35 0.95
    3 24 4 inv_p15 12.82 4.56 0.69 0.9
}

# bias switches of one terminal, from the centre outward: name, distance from the centre
# line, inner and outer terminal nets, gate net, gate contact side
set bias_row {
    xsu 7.0 voff mu dsb outer
    xgu 9.2 voff mu gb outer
    xgd 27.8 dp md sg inner
    xsd 30.0 md von ds inner
}

# Columns and lines shared by every bit
set x_sg 4.5
set x_vss -12.5
set x_vdd 11.5
set x_voff 7.0
set x_von -7.0
set x_dp -14.0
set x_mim 16.0
set x_tank 20.0
set x_track 30.5
set x_pull_up 18.5
set pitch 26.1
set y_base 19.0
set control_x {ds0 -3.15 g0 -2.25 ds1 -1.35 g1 -0.45 ds2 0.45 g2 1.35 ds3 2.25 g3 3.15}
set top_y 0

foreach {k fingers copies pdev side cq_side rsg_w rsg_l} $bits {
    set yp [expr {$y_base + $pitch * $k}]
    set yg [expr {$yp + 3.31}]
    set yn [expr {$yp + 11.02}]
    set ysw [expr {$yn + 1.2 + $hy_sw}]
    set t_dsb [expr {$yp + 2.6}]
    set t_sg [expr {$yg + 1.9}]
    set t_gb [expr {$yg + 2.8}]
    set t_g [expr {$yg + 3.7}]
    set t_ds [expr {$yg + 4.6}]
    set t_sr [expr {$yg + 5.5}]
    set y_row [expr {$yp - 1.75}]
    set y_pad [expr {$y_row + 0.155}]
    set y_gate [expr {$y_row - 0.36}]
    set y_link [expr {$yp - 0.9}]
    set reach [dict create dsb $t_dsb gb $t_gb von [expr {$yp - 2.9}] sg [expr {$yp - 3.75}] \
        ds [expr {$yp - 4.6}] voff [expr {$yp - 5.45}]]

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

    # switch gate: both pad rows, joined inside the ring, down to the sg line and track
    set x_join [expr {$x_first - 0.405}]
    set x_pads [expr {-$x_first - 0.095}]
    rect m1 [expr {$x_join - 0.13}] [expr {$ysw + 2.41}] [expr {max($x_pads, $x_sg + 0.15)}] [expr {$ysw + 2.64}]
    rect m1 [expr {$x_join - 0.13}] [expr {$ysw - 2.64}] $x_pads [expr {$ysw - 2.41}]
    vwire m1 $x_join [expr {$ysw - 2.64}] [expr {$ysw + 2.64}] 0.26
    vwire m1 $x_sg [expr {$ysw + 2.41}] [expr {$ysw + 3.65}] 0.3
    stack13 $x_sg [expr {$ysw + 3.4}]
    vwire m4 $x_sg [expr {$ysw + 3.65}] [expr {[dict get $reach sg] - 0.25}] 0.5
    via3 $x_sg [dict get $reach sg]

    # drain and source nets to the MIMs, and on metal4 down to the bias row
    hwire m3 [expr {-$hx - 0.5}] [expr {-$x_mim - 0.4}] [expr {$ysw + 1.1}] 1.5
    hwire m3 [expr {$hx + 0.5}] [expr {$x_mim + 0.4}] [expr {$ysw - 1.1}] 1.5
    via3 $x_dp [expr {$ysw + 1.1}]
    via3 [expr {-$x_dp}] [expr {$ysw - 1.1}]
    vwire m4 $x_dp [expr {$ysw + 1.35}] [expr {$y_pad - 0.25}] 0.5
    vwire m4 [expr {-$x_dp}] [expr {$ysw - 0.85}] [expr {$y_pad - 0.25}] 0.5

    # MIM pair, bottom plates facing the switch
    # The generator puts the plate centre 0.73 left of the cell origin, and the bottom plate
    # runs 1.66 past the plate on its contact side.
    set x_cell [expr {$x_mim + $side / 2.0 + 0.93}]
    device xcp$k $mim -$x_cell $ysw [list w $side l $side]
    device xcn$k $mim $x_cell $ysw [list w $side l $side] h
    set half [expr {$side / 2.0 - 0.6}]
    rect via4 [expr {-$x_tank - 1.4}] [expr {$ysw - $half}] [expr {-$x_tank + 1.4}] [expr {$ysw + $half}]
    rect via4 [expr {$x_tank - 1.4}] [expr {$ysw - $half}] [expr {$x_tank + 1.4}] [expr {$ysw + $half}]

    # charge MIMs outside the terminal lines
    # Their bottom plates, which carry the larger parasitic, sit on gb, and the top plates
    # join the terminal on metal4. The plates face the terminal line.
    set y_cq [expr {$yp + 7.2 - $cq_side / 2.0}]
    set x_cq [expr {19.11 + $cq_side / 2.0 + 0.93}]
    foreach sign {-1 1} name {p n} flip {h {}} {
        device xcq$name$k $mim [expr {$sign * $x_cq}] $y_cq [list w $cq_side l $cq_side] $flip
        hwire m4 [expr {$sign * 14.0}] [expr {$sign * ($x_cq - $cq_side / 2.0 - 0.435)}] $y_cq 0.5
    }

    # bias rows, gates at the bottom, drains and sources up to the links or down to the tracks
    foreach sign {-1 1} name {p n} {
        set links [dict create]
        foreach {dev distance inner outer gate gate_side} $bias_row {
            set x [expr {$sign * $distance}]
            device $dev$name$k $nfet $x $y_row $bias_short
            foreach net [list $inner $outer] xpad [list [expr {$x - 0.22 * $sign}] [expr {$x + 0.22 * $sign}]] {
                switch $net {
                    mu - md {
                        vwire m1 $xpad $y_pad [expr {$y_link + 0.13}] 0.23
                        dict lappend links $net $xpad
                    }
                    dp {
                        stack13 $xpad $y_pad
                        set x_stack $xpad
                    }
                    default {
                        via1 $xpad $y_pad
                        vwire m2 $xpad $y_pad [dict get $reach $net] 0.26
                        via2 $xpad [dict get $reach $net]
                    }
                }
            }
            # The gate contact is taken sideways over the ring, clear of the terminal vias.
            set xg [expr {$x + ($gate_side eq "outer" ? 0.8 : -0.8) * $sign}]
            hwire m1 $x $xg [expr {$y_row - 0.33}] 0.23
            via1 $xg $y_gate
            vwire m2 $xg $y_gate [dict get $reach $gate] 0.26
            via2 $xg [dict get $reach $gate]
        }

        # pull-up resistor along the row, mu head inner
        # The terminal line runs out on metal4, above the body, to the outer head and the
        # stack, so the terminal meets the resistor at that head alone and stays light.
        set xr [expr {$sign * $x_pull_up}]
        set head [expr {([dict get $pull_up l] / 2.0 + 1.0) * $sign}]
        device xru$name$k sky130_fd_pr__res_xhigh_po_0p35 $xr $y_pad $pull_up 90
        vwire m1 [expr {$xr - $head}] $y_pad [expr {$y_link + 0.13}] 0.23
        dict lappend links mu [expr {$xr - $head}]
        stack13 [expr {$xr + $head}] $y_pad
        hwire m4 [expr {$sign * 14.0}] $x_stack $y_pad 0.5

        dict for {net xs} $links {
            hwire m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] $y_link 0.26
        }

        # net names
        tag d$name$k m4 [expr {$sign * 20.0}] $y_pad
        tag mu$name$k m1 [expr {$sign * 8.0}] $y_link
        tag md$name$k m1 [expr {$sign * 28.9}] $y_link
    }

    # gate inverters: the first on g, the output copies on gb, the last on ds
    set columns [expr {$copies + 2}]
    for {set j 0} {$j < $columns} {incr j} {
        set xc [expr {($j - ($columns - 1) / 2.0) * 2.2}]
        set output [expr {$j == 0 ? "gb" : $j == $columns - 1 ? "dsb" : "sg"}]
        set dev [expr {$output eq "sg" ? $pdev : "inv_p"}]
        set hy_p [set hy_[string map {inv_p ip} $dev]]
        set cn [expr {$yn - $hy_in}]
        set cp [expr {$yp + $hy_p}]
        device [dict get {gb xi1 sg xi2 dsb xi3} $output]n$k$j $nfet $xc $cn $inv_n
        device [dict get {gb xi1 sg xi2 dsb xi3} $output]p$k$j $pfet $xc $cp [set $dev]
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
        vwire m1 $xc [expr {$cn - 0.445}] [expr {$cp + $hy_p - 0.515}] 0.29
        switch $output {
            gb {
                vwire m2 $xd [expr {$cp - 0.33}] [expr {$cn + 0.305}] 0.3
                stack12 $xc $t_g
                via2 $xd $t_gb
                set x_inv1 $xc
                set x_gb0 $xd
            }
            sg {
                # pfet drain to sg, nfet drain to sr and through the gate resistor
                vwire m2 $xd [expr {$cp - 0.33}] [expr {$t_sg + 0.2}] 0.3
                vwire m2 $xd [expr {$t_sr - 0.2}] [expr {$cn + 0.305}] 0.3
                stack12 $xc $t_gb
                via2 $xd $t_sg
                via2 $xd $t_sr
                if {$j == 1} { set x_sg0 $xd }
            }
            dsb {
                vwire m2 $xd [expr {$cp - 0.33}] [expr {$cn + 0.305}] 0.3
                stack12 $xc $t_ds
                via2 $xd $t_dsb
                set x_inv3 $xc
            }
        }
    }
    set x_edge [expr {($columns - 1) * 1.1 + 0.9}]

    # gate resistor right of the inverters, along x at the nfet row
    set y_rsg [expr {$yn - 0.9}]
    set x_rsg [expr {round(($x_edge + 0.3 + $rsg_l / 2.0 + 2.86) * 10) / 10.0}]
    set x_rsg_sg [expr {$x_rsg - $rsg_l / 2.0 - 1.0}]
    set x_rsg_sr [expr {$x_rsg + $rsg_l / 2.0 + 1.0}]
    set rsg_kind sky130_fd_pr__res_xhigh_po_0p[expr {round($rsg_w * 100)}]
    device xrsg$k $rsg_kind $x_rsg $y_rsg [list w $rsg_w l $rsg_l nx 1 guard 1] 90
    via1 $x_rsg_sg $y_rsg h
    vwire m2 $x_rsg_sg $y_rsg $t_sg 0.26
    via2 $x_rsg_sg $t_sg
    via1 $x_rsg_sr $y_rsg h
    vwire m2 $x_rsg_sr $y_rsg $t_sr 0.26
    via2 $x_rsg_sr $t_sr

    # lines between the rows
    hwire m3 -$x_cq $x_cq $t_gb 0.5
    hwire m3 -8.05 8.05 $t_dsb 0.5
    hwire m3 [expr {$x_sg0 - 0.25}] [expr {$x_rsg_sg + 0.25}] $t_sg 0.5
    hwire m3 [expr {$x_sg0 - 0.25}] [expr {$x_rsg_sr + 0.25}] $t_sr 0.5
    via3 $x_sg $t_sg

    # control lines from the bottom edge, each word also on its bias track
    set x_ds [dict get $control_x ds$k]
    set x_g [dict get $control_x g$k]
    hwire m3 [expr {min($x_inv3, $x_ds) - 0.25}] [expr {max($x_inv3, $x_ds) + 0.25}] $t_ds 0.5
    hwire m3 [expr {min($x_inv1, $x_g) - 0.25}] [expr {max($x_inv1, $x_g) + 0.25}] $t_g 0.5
    via3 $x_ds $t_ds
    via3 $x_g $t_g
    via3 $x_ds [dict get $reach ds]
    vwire m4 $x_ds 0 [expr {$t_ds + 0.25}] 0.45
    vwire m4 $x_g 0 [expr {$t_g + 0.25}] 0.45

    # bias tracks below the row
    foreach net {von sg ds} {
        hwire m3 -$x_track $x_track [dict get $reach $net] 0.5
    }
    hwire m3 -9.7 9.7 [dict get $reach voff] 0.5
    via3 $x_voff [dict get $reach voff]
    via3 $x_von [dict get $reach von]
    tag gb$k m3 12.0 $t_gb
    tag dsb$k m3 0 $t_dsb
    tag sg$k m3 0 [dict get $reach sg]
    tag sr$k m3 $x_rsg $t_sr

    # one nwell over the pfet row
    rect nwell [expr {-$x_edge - 0.2}] [expr {$yp - 0.265}] [expr {$x_edge + 0.2}] [expr {$yp + 2 * 1.405 + 0.265}]

    # supply bands and their rises to the vertical lines
    rect m1 [expr {$x_vss - 0.4}] [expr {$yn - 0.3}] [expr {max($x_edge, $hx)}] [expr {$yn + 1.2 + 0.2}]
    rect m1 -19.5 [expr {$yp - 0.3}] 19.5 [expr {$yp + 0.3}]
    stack13 $x_vss [expr {$yn + 0.45}]
    stack13 $x_vdd $yp

    set top_y [expr {$ysw + $side / 2.0 + 0.2}]
    set top_vss [expr {$yn + 0.7}]
    set top_vdd [expr {$yp + 0.25}]
    set top_voff [expr {[dict get $reach voff] + 0.25}]
    set top_von [expr {[dict get $reach von] + 0.25}]
}

# bias divider below the cells, ten strips of each resistor joined by metal1 bars
# Their guard rings reach vss through the substrate, as the other devices' rings do. The
# strips' heads end l/2 + 2.05 from the centre, and the bars lie on their last 0.4.
set y_div 7.2
set dividers {
    xrvt sky130_fd_pr__res_xhigh_po_0p35 0.35 8.5 10.255
    xrvb sky130_fd_pr__res_xhigh_po_0p35 0.35 4.5 0.6
    xrvl sky130_fd_pr__res_xhigh_po_0p69 0.69 1.1 -11.095
}
foreach {name gen width length x} $dividers {
    device $name $gen $x $y_div [list w $width l $length nx 10 guard 1]
    set reach_x [expr {4.5 * ($width + 0.48) + $width / 2.0 - 0.05}]
    foreach end {1 -1} {
        set y_bar [expr {$y_div + $end * ($length / 2.0 + 1.85)}]
        hwire m1 [expr {$x - $reach_x}] [expr {$x + $reach_x}] $y_bar 0.4
        dict set bar $name$end $y_bar
    }
}

# vdd to xrvt, voff between xrvt and xrvb, von between xrvb and xrvl, xrvl to vss
stack13 $x_vdd [dict get $bar xrvt1]
stack13 $x_voff [dict get $bar xrvt-1]
stack12 4.335 [dict get $bar xrvb1]
hwire m3 4.335 $x_voff [dict get $bar xrvb1] 0.5
via3 $x_voff [dict get $bar xrvb1]
stack12 -3.135 [dict get $bar xrvb-1]
hwire m3 -3.135 $x_von [dict get $bar xrvb-1] 0.5
via3 $x_von [dict get $bar xrvb-1]
stack13 $x_von [dict get $bar xrvl1]
stack13 $x_vss [dict get $bar xrvl-1]

# vertical lines
vwire m4 $x_voff [expr {[dict get $bar xrvt-1] - 0.25}] $top_voff 0.5
vwire m4 $x_von [expr {[dict get $bar xrvb-1] - 0.25}] $top_von 0.5
vwire m4 $x_vss 0 $top_vss 1.2
vwire m4 $x_vdd 0 $top_vdd 1.2
tag voff m4 $x_voff $y_div
tag von m4 $x_von [expr {$y_div - 1.2}]

# fixed capacitor on the centre line, top plate to tp
# The right edge stays where the bottom plate's contacts are.
set side 7.5
set y_fix [expr {$top_y + 1.5 + $side / 2.0 + 0.2}]
set x_fix [expr {4.7 - $side / 2.0}]
device xcfix $mim $x_fix $y_fix [list w $side l $side]
set half [expr {$side / 2.0 - 0.6}]
rect via4 [expr {$x_fix + 0.6 - $side / 2.0}] [expr {$y_fix - $half}] 3.0 [expr {$y_fix + $half}]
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
