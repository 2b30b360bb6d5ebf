# Goosteer LNTA core (lnta_core and its children), drawn from the kit's Magic device generators.
# One device row over one routing channel: every terminal drops on metal 3 (caps on metal 5 and
# TopMetal1) to a metal 4 trunk of its net, one trunk a net. Run by `make layout`.

# device sizes: total width and fingers, as in circuits/
set unit_mn   {6 3}     ;# lnta_gm_cell xmn at units=1
set unit_mp   {6 3}     ;# xmp
set unit_mnc  {10 4}    ;# xmnc
set unit_mpc  {20 4}    ;# xmpc
set en_invn   {0.3 1}
set en_invp   {0.6 1}
set en_ncn    {0.5 1}
set en_ncp    {1 1}
set en_noff   {0.3 1}
set en_pcn    {0.5 1}
set en_pcp    {1 1}
set en_poff   {0.6 1}
set match_mn1  {64 32}
set match_mn1c {48 24}
set match_mp1  {64 32}
set follow_mf  {48 24}
set gate_l 0.13

# The unit cascodes' contacts cover half of each finger, which cuts the facing
# metal 1 between the output and the cascode sources by about a quarter of outp.
set cover 50

# MIM sides (square), bypass caps per unit count
set cin_side  57.75     ;# xcin, 20 pF drawn as four (m=4)
set ceq_side  25.2
set cc_side   26        ;# follower coupling
set cp_side   32        ;# Mp1 gate coupling
set ccap_side [expr {sqrt(5*640+275)}]
set ccan_side [expr {sqrt(1*640+275)}]
set dcn_side  [dict create 5 [expr {sqrt(500)}] 1 10]
set dcp_side  [dict create 5 [expr {sqrt(1000)}] 1 [expr {sqrt(200)}]]

# rppd: width, length
set r_pd   {0.5 19.4}
set r_bias {0.5 59}
set r_f    {4 5.8}
set r_s    {8 5}

# common-centroid order of the 48 units, left half; the right half mirrors it with cell 7 - i
set half {p0 p4 n0 p1 p5 p2 p6 p3 n1 p7 p0 p4 p1 p5 n2 p2 p6 p3 p7 p0 n3 p1 p2 p3}

set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout
file mkdir $out

drc off
cellname create lnta_core
load lnta_core
box 0 0 0 0

proc g {v} {return [format %.3f [expr {round($v * 200) / 200.0}]]}

proc r {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
    paint $layer
}

# via stack from metal lo to metal hi, centred on x y
proc stack {x y lo hi} {
    set x [g $x]
    set y [g $y]
    for {set k $lo} {$k <= $hi} {incr k} {
        set h [expr {$k > $lo && $k < $hi ? 0.25 : 0.15}]
        r metal$k [expr {$x-0.15}] [expr {$y-$h}] [expr {$x+0.15}] [expr {$y+$h}]
    }
    for {set k $lo} {$k < $hi} {incr k} {r via$k [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]}
}

# place a generated device with its origin at x y
proc device {model x y params} {
    global defs
    set key "$model $params"
    if {![info exists defs($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$model tmp {*}$params
        set defs($key) [instance list celldef tmp]
        select cell tmp
        delete
    }
    box [g $x] [g $y] [g $x] [g $y]
    getcell $defs($key) child 0 0 parent [g $x] [g $y]
    select clear
}

# Vias cover 40 % of each stripe, so that source and drain face each other on metal 2
# only where up and down extensions overlap.
proc mos {model x y size {cover 100}} {
    global gate_l
    lassign $size width fingers
    set w [expr {double($width) / $fingers}]
    device $model $x $y [list w $w l $gate_l nf $fingers guard 0 conn_gates 1 viagate 0 botc 0 topc 1 viasrc 40 viadrn 40 diffcov $cover]
}

# channel tracks, nearest the device row first; a dash leaves a gap between nets that
# must not couple (the gate trunks from vdd and from each other, outp from outn, x and yf
# from the gate trunks). The gate trunks come first, so their drops are the short ones.
set track(vss) -1.8
set track(vdd) -3.1
set names {- - gnp - gnn - - outp - - outn - - x - yf - y gf in vbn vgpp vgpn vcn vcp vcm1 vbm en enb}
foreach bank {p n} {foreach i {0 1 2 3 4 5 6 7} {lappend names ncg$bank$i}}
foreach bank {p n} {foreach i {0 1 2 3 4 5 6 7} {lappend names pcg$bank$i}}
foreach i {0 1 2 3 4 5 6 7} {lappend names dn$i dp$i}
set t -4.2
foreach net $names {
    if {$net eq "-"} {
        set t [expr {$t - 1.2}]
    } else {
        set track($net) $t
        set t [expr {$t - 0.6}]
    }
}
set channel_bottom [expr {$t - 0.3}]

# The p-channel input gates sit at the top of the row, so their trunks run just above it.
set track(gpp) 21.3
set track(gpm) 22.3
set track(gpn) 23.3

proc trackof {net} {
    global track
    if {[regexp {^t[0-7]$} $net]} {return $track(en)}
    if {[regexp {^enb} $net]} {return $track(enb)}
    return $track($net)
}

# every pin widens its net's trunk
proc reach {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) lo hi
        set span($net) [list [expr {min($lo,$x)}] [expr {max($hi,$x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# metal 3 from a pin at x y down (or up) to the trunk, via 3 on it
proc drop {net x y} {
    set x [g $x]
    set t [trackof $net]
    r metal3 [expr {$x-0.15}] $y [expr {$x+0.15}] $t
    r metal3 [expr {$x-0.15}] [expr {$t-0.15}] [expr {$x+0.15}] [expr {$t+0.15}]
    r via3 [expr {$x-0.1}] [expr {$t-0.1}] [expr {$x+0.1}] [expr {$t+0.1}]
    reach $net $x
}

# stripes of a placed MOS: even ones go up, odd ones down
proc stripes {x fingers} {
    set xs {}
    for {set k 0} {$k <= $fingers} {incr k} {lappend xs [expr {$x + ($k - $fingers / 2.0) * 0.51}]}
    return $xs
}

proc extend {xs parity y0 y1} {
    set k 0
    foreach xs_k $xs {
        if {$k % 2 == $parity} {r metal2 [expr {$xs_k-0.1}] $y0 [expr {$xs_k+0.1}] $y1}
        incr k
    }
}

proc gate {x y w xg} {
    set gy [expr {$y + $w/2 + 0.125}]
    r metal1 $x [expr {$gy-0.08}] $xg [expr {$gy+0.08}]
    stack $xg $gy 1 3
    return $gy
}

# device row: rails, and the n-well over the p-channel half
set rail_vss {0 1.0}
set rail_vdd {18.1 19.1}
set pmos_bottom 8.44
set unit_tops {17.6 14.12 7.64 3.79}

# stacked column: devices top-down as {model size up down top}, a metal 2 bar between
# each two; tracks gives the bars that drop to the channel, slots the gates' gutter places
proc column {x0 width devices gates tracks {slots {0 0.6 1.2 1.8}}} {
    global rail_vdd unit_mpc unit_mnc
    set xc [expr {$x0 + $width / 2.0}]
    set gutter [expr {$x0 + $width + 0.6}]
    set bar_bottom [lindex $rail_vdd 0]
    set n 0
    foreach spec $devices {
        lassign $spec model size up down top
        lassign $size width_total fingers
        set w [expr {double($width_total) / $fingers}]
        set p [string match *pmos $model]
        set below [expr {$p ? 0.405 : 0.275}]
        set y [expr {$top - 0.275 - $w/2}]
        mos $model $xc $y $size [expr {$size in [list $unit_mpc $unit_mnc] ? $::cover : 100}]
        set xs [stripes $xc $fingers]
        # up stripes to the rail or to the bar above
        set ytop [expr {$up eq "vdd" ? [lindex $rail_vdd 0] + 0.5 : $bar_bottom + 0.4}]
        extend $xs 0 $y $ytop
        # bar under this device
        set bottom [expr {$y - $w/2 - $below}]
        if {$down eq "vss"} {
            extend $xs 1 $y 0.5
        } else {
            set bar_bottom [expr {$bottom - 0.6}]
            extend $xs 1 $y $bar_bottom
            r metal2 $x0 $bar_bottom [expr {$x0 + $width}] [expr {$bar_bottom + 0.4}]
            if {[dict exists $tracks $down]} {
                set xd [expr {$xc + [dict get $tracks $down]}]
                stack $xd [expr {$bar_bottom + 0.2}] 2 3
                drop $down $xd [expr {$bar_bottom + 0.2}]
            }
        }
        set net [lindex $gates $n]
        set xg [expr {$gutter + [lindex $slots $n]}]
        drop $net $xg [gate $xc $y $w $xg]
        incr n
    }
}

# vdd or vss taken from a rail down a spare gutter track
proc tap {net x} {
    set y [expr {$net eq "vdd" ? 18.6 : 0.5}]
    stack $x $y 2 3
    drop $net $x $y
}

# dummy column: unit devices with every terminal on its rail
proc dummy {x0 width} {
    global unit_mn unit_mp unit_mnc unit_mpc unit_tops rail_vdd
    set xc [expr {$x0 + $width / 2.0}]
    set gutter [expr {$x0 + $width + 0.6}]
    foreach model {sg13_lv_pmos sg13_lv_pmos sg13_lv_nmos sg13_lv_nmos} \
            size [list $unit_mp $unit_mpc $unit_mnc $unit_mn] top $unit_tops {
        set w [expr {double([lindex $size 0]) / [lindex $size 1]}]
        mos $model $xc [expr {$top - 0.275 - $w/2}] $size
        set gy [expr {$top - 0.15}]
        r metal1 $xc [expr {$gy-0.08}] $gutter [expr {$gy+0.08}]
        stack $gutter $gy 1 2
    }
    r metal2 [expr {$x0 - 0.1}] 8.3 [expr {$gutter + 1.2}] [lindex $rail_vdd 0]
    r metal2 [expr {$x0 - 0.1}] 1.0 [expr {$gutter + 1.8}] 8.0
    stack [expr {$gutter + 0.9}] 12 2 3
    drop vdd [expr {$gutter + 0.9}] 12
    stack [expr {$gutter + 1.5}] 4 2 3
    drop vss [expr {$gutter + 1.5}] 4
}

# one gm unit of cell i in bank p (Ap) or n (An); Ap units join their cell's dp and dn
proc unit {x0 width cell bank} {
    global unit_mn unit_mp unit_mnc unit_mpc unit_tops
    lassign $unit_tops top_mp top_mpc top_mnc top_mn
    if {$bank eq "p"} {
        set dp dp$cell
        set dn dn$cell
        set tracks [dict create $dp -1.0 outp 0 $dn 1.0]
    } else {
        set dp dpn$cell
        set dn dnn$cell
        set tracks [dict create outn 0]
    }
    set out [expr {$bank eq "p" ? "outp" : "outn"}]
    # Both input gates carry the same signal, so their drops sit side by side, and the
    # cascode gates keep their distance.
    column $x0 $width [list \
        [list sg13_lv_pmos $unit_mp vdd $dp $top_mp] \
        [list sg13_lv_pmos $unit_mpc $dp $out $top_mpc] \
        [list sg13_lv_nmos $unit_mnc $out $dn $top_mnc] \
        [list sg13_lv_nmos $unit_mn $dn vss $top_mn]] \
        [list gp$bank pcg$bank$cell ncg$bank$cell gn$bank] $tracks {0 1.8 2.4 0.6}
}

# enable inverter and cascode gate switches of cell i, bank p or n, side by side
proc control {x0 cell bank} {
    global en_invn en_invp en_ncn en_ncp en_noff en_pcn en_pcp en_poff
    set en t$cell
    set enb enb$bank$cell
    set ncg ncg$bank$cell
    set pcg pcg$bank$cell
    set k 0
    foreach {model size up down gate top} [list \
            sg13_lv_pmos $en_invp $enb vdd $en 17.0 \
            sg13_lv_pmos $en_ncp $ncg vcn $enb 17.0 \
            sg13_lv_pmos $en_pcp $pcg vcp $enb 17.0 \
            sg13_lv_pmos $en_poff $pcg vdd $en 17.0 \
            sg13_lv_nmos $en_invn $enb vss $en 7.64 \
            sg13_lv_nmos $en_ncn $ncg vcn $en 7.64 \
            sg13_lv_nmos $en_noff $ncg vss $enb 7.64 \
            sg13_lv_nmos $en_pcn $pcg vcp $en 7.64] {
        set xc [expr {$x0 + 0.8 + 1.8 * $k}]
        set w [expr {double([lindex $size 0])}]
        set y [expr {$top - 0.275 - $w/2}]
        mos $model $xc $y $size
        lassign [stripes $xc 1] xu xd
        foreach xs [list $xu $xd] {r metal1 [expr {$xs-0.15}] [expr {$y-$w/2-0.2}] [expr {$xs+0.15}] [expr {$y+$w/2-0.14}]}
        set yu [expr {$top + 0.35}]
        r metal2 [expr {$xu-0.1}] $y [expr {$xu+0.1}] $yu
        stack $xu $yu 2 3
        drop $up $xu $yu
        set below [expr {[string match *pmos $model] ? 0.405 : 0.275}]
        set yd [expr {$y - $w/2 - $below - 0.35}]
        r metal2 [expr {$xd-0.1}] $y [expr {$xd+0.1}] $yd
        stack $xd $yd 2 3
        drop $down $xd $yd
        set gy [gate $xc $y $w [expr {$xc + 0.8}]]
        drop $gate [expr {$xc + 0.8}] $gy
        incr k
    }
}

# straps of one MIM: metal 5 from the bottom plate, TopMetal1 from the top plate
set straps {}
proc free {layer x0 x1 y0 y1 space} {
    global straps
    foreach s $straps {
        lassign $s l a0 a1 b0 b1
        if {$l eq $layer && $a0 < $x1 + $space && $x0 < $a1 + $space \
                && $b0 < max($y0,$y1) + $space && min($y0,$y1) < $b1 + $space} {
            return 0
        }
    }
    return 1
}
proc claim {layer x0 x1 y0 y1} {
    global straps
    lappend straps [list $layer $x0 $x1 [expr {min($y0,$y1)}] [expr {max($y0,$y1)}]]
}

set row_a 25
set row_b [expr {$channel_bottom - 1.5}]
proc mim {x side top bottom row} {
    global row_a row_b
    set side [expr {double($side)}]
    set tb [trackof $bottom]
    set tt [trackof $top]
    # slide right until the straps keep clear of every strap placed before
    while 1 {
        set cx [expr {$x + 0.6 + $side/2}]
        if {$row eq "a"} {
            set cy [expr {$row_a + 0.6 + $side/2}]
            set edge [expr {$row_a + 0.5}]
        } else {
            set cy [expr {$row_b - 0.6 - $side/2}]
            set edge [expr {$row_b - 0.5}]
        }
        set xb [g [expr {$cx - $side/4}]]
        set xt [g [expr {$cx + $side/4}]]
        set sb [expr {$tb < $edge ? -0.5 : 0.5}]
        set st [expr {$tt < $cy ? -1.0 : 1.0}]
        set bottom_strap [list metal5 [expr {$xb-0.5}] [expr {$xb+0.5}] $edge [expr {$tb+$sb}]]
        set top_strap [list metal6 [expr {$xt-1}] [expr {$xt+1}] $cy [expr {$tt+$st}]]
        set island [list metal5 [expr {$xt-0.7}] [expr {$xt+0.7}] [expr {$tt-0.7}] [expr {$tt+0.7}]]
        if {[free {*}$bottom_strap 0.6] && [free {*}$top_strap 1.64] && [free {*}$island 0.6]} break
        set x [expr {$x + 1.0}]
    }
    claim {*}$bottom_strap
    claim {*}$top_strap
    claim {*}$island
    device cap_cmim $cx $cy [list w [g $side] l [g $side] wmax 75 lmax 75]
    r metal5 [expr {$xb-0.5}] $edge [expr {$xb+0.5}] [expr {$tb+$sb}]
    r via4 [expr {$xb-0.1}] [expr {$tb-0.1}] [expr {$xb+0.1}] [expr {$tb+0.1}]
    r metal6 [expr {$xt-1}] $cy [expr {$xt+1}] [expr {$tt+$st}]
    r metal5 [expr {$xt-0.7}] [expr {$tt-0.7}] [expr {$xt+0.7}] [expr {$tt+0.7}]
    r via5 [expr {$xt-0.66}] [expr {$tt-0.31}] [expr {$xt-0.04}] [expr {$tt+0.31}]
    r via4 [expr {$xt+0.25}] [expr {$tt-0.1}] [expr {$xt+0.45}] [expr {$tt+0.1}]
    reach $bottom $xb
    reach $top [expr {$xt + 0.35}]
    return [expr {$x + $side + 1.2 + 2.0}]
}

# rppd standing under the channel; both ends rise on metal 3
proc resistor {x size top bottom} {
    lassign $size w l
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    global channel_bottom
    set cy [expr {$channel_bottom - 0.5 - 0.6 - $l/2}]
    device rppd $x $cy [list w $w l $l bar 0 guard 0]
    set yt [expr {$cy + $l/2 + 0.24}]
    set yb [expr {$cy - $l/2 - 0.24}]
    r metal2 [expr {$x-0.2}] [expr {$yt-0.2}] [expr {$x+0.2}] [expr {$yt+0.2}]
    stack $x $yt 2 3
    drop $top $x $yt
    set xr [expr {$x + $w/2 + 0.8}]
    r metal2 $x [expr {$yb-0.15}] $xr [expr {$yb+0.15}]
    stack $xr $yb 2 3
    drop $bottom $xr $yb
    return [expr {$xr + 2.0}]
}

# device row
set x 30
set row_start [expr {$x - 1}]
column $x 18.72 [list \
    [list sg13_lv_pmos $match_mp1 vdd y 17.6] \
    [list sg13_lv_nmos $match_mn1c y n1 7.64] \
    [list sg13_lv_nmos $match_mn1 n1 vss 4.29]] {gpm vcm1 x} [dict create y 0]
tap vdd [expr {$x + 18.72 + 0.6 + 1.8}]
tap vss [expr {$x + 18.72 + 0.6 + 2.4}]
set x [expr {$x + 23}]

column $x 12.48 [list \
    [list sg13_lv_nmos $follow_mf vdd yf 7.64]] {gf} [dict create yf 0]
tap vdd [expr {$x + 12.48 + 0.6 + 1.2}]
set x [expr {$x + 16}]

set pitch 6.8
dummy $x 2.96
set x [expr {$x + $pitch}]
set array_start $x
set order $half
foreach slot [lreverse $half] {
    lappend order [string index $slot 0][expr {7 - [string index $slot 1]}]
}
foreach slot $order {
    unit $x 2.96 [string index $slot 1] [string index $slot 0]
    set x [expr {$x + $pitch}]
}
set array_end $x
dummy $x 2.96
set x [expr {$x + $pitch}]

foreach i {0 1 2 3 4 5 6 7} {
    control $x $i p
    control [expr {$x + 15}] $i n
    set x [expr {$x + 30}]
}
set row_end $x

# rails, n-tap under vdd, p-tap under vss, one n-well over the p-channel half
r metal2 $row_start [lindex $rail_vdd 0] $row_end [lindex $rail_vdd 1]
r metal2 $row_start [lindex $rail_vss 0] $row_end [lindex $rail_vss 1]
r nwell [expr {$row_start - 0.5}] $pmos_bottom [expr {$row_end + 0.5}] 19.5
r nsd $row_start 18.3 $row_end 18.9
r nsc [expr {$row_start + 0.1}] 18.4 [expr {$row_end - 0.1}] 18.8
r via1 [expr {$row_start + 0.1}] 18.4 [expr {$row_end - 0.1}] 18.8
r psd $row_start 0.2 $row_end 0.8
r psc [expr {$row_start + 0.1}] 0.3 [expr {$row_end - 0.1}] 0.7
r via1 [expr {$row_start + 0.1}] 0.3 [expr {$row_end - 0.1}] 0.7
foreach edge [list [expr {$row_start - 1.6}] [expr {$row_end + 1.0}]] {
    r psd $edge 0.2 [expr {$edge + 0.6}] 7.5
    r psc [expr {$edge + 0.1}] 0.3 [expr {$edge + 0.5}] 7.4
}
r psd [expr {$row_start - 1.6}] 0.2 $row_start 0.8
r psc [expr {$row_start - 1.5}] 0.3 [expr {$row_start + 0.1}] 0.7
r psd $row_end 0.2 [expr {$row_end + 1.6}] 0.8
r psc [expr {$row_end - 0.1}] 0.3 [expr {$row_end + 1.5}] 0.7

# caps above the row drop over it; caps under the channel rise into it
set x 30
set x [mim $x $cp_side gpm x a]
set x [mim $x $cc_side y gf a]
set x [mim $x $ccap_side x gnp a]
set x [mim $x $ccap_side x gpp a]
set x [mim $x $ceq_side outp vss a]
set x [mim $x $ccan_side yf gnn a]
set x [mim $x $ccan_side yf gpn a]
foreach i {0 1 2 3 4 5 6 7} {
    set x [mim $x [dict get $dcn_side 1] ncgn$i vss a]
    set x [mim $x [dict get $dcp_side 1] pcgn$i vdd a]
}
foreach i {0 1} {
    set x [mim $x [dict get $dcn_side 5] ncgp$i vss a]
    set x [mim $x [dict get $dcp_side 5] pcgp$i vdd a]
}
set x 30
foreach i {0 1 2 3} {set x [mim $x $cin_side x in b]}
foreach i {2 3 4 5 6 7} {
    set x [mim $x [dict get $dcn_side 5] ncgp$i vss b]
    set x [mim $x [dict get $dcp_side 5] pcgp$i vdd b]
}

set x 2
set x [resistor $x $r_pd in vss]
set x [resistor $x $r_bias vbm gpm]
set x [resistor $x $r_bias vdd gf]
set x [resistor $x $r_bias vbn gnp]
set x [resistor $x $r_bias vgpp gpp]
set x [resistor $x $r_bias vbn gnn]
set x [resistor $x $r_bias vgpn gpn]
set x [resistor [expr {$x + 1.5}] $r_f y x]
set x [resistor [expr {$x + 3}] $r_s yf vss]

# trunks; both banks' gate and output trunks run the whole array
foreach net {gnp gpp gnn gpn outp outn} {
    reach $net $array_start
    reach $net $array_end
}
reach vdd $row_start
reach vss $row_start
foreach net [array names span] {
    lassign $span($net) lo hi
    set hi [expr {max($hi, $lo + 1.0)}]
    set t [trackof $net]
    set half_width [expr {$net in {vdd vss} ? 0.5 : 0.15}]
    r metal4 [expr {$lo - 0.15}] [expr {$t - $half_width}] [expr {$hi + 0.15}] [expr {$t + $half_width}]
}

# ports, in the subcircuit's order
set index 1
foreach port {in outp outn t0 t1 t2 t3 t4 t5 t6 t7 vbn vgpp vgpn vcn vcp vcm1 vbm vdd vss} {
    set lo [lindex $span($port) 0]
    set t [trackof $port]
    box [g [expr {$lo - 0.1}]] [g [expr {$t - 0.1}]] [g [expr {$lo + 0.1}]] [g [expr {$t + 0.1}]]
    label $port c metal4
    port make $index
    incr index
}

select top cell
puts "lnta_core: [box values] um"
gds write $out/lnta_core.gds
quit -noprompt
