# Goosteer LNTA core drawn from the kit's Magic device generators, run by `make layout`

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

# The unit cascodes' contacts cover 30 % of each finger, and the vias of every column
# device 20 % of each stripe. Source and drain then face each other on less metal, which
# takes about 80 fF off outp. The added contact resistance is not extracted, but at 100 uA
# a unit it is small next to the cascodes' 1/gm.
set cover 30
set vias 20

# MIM sides (square), bypass caps per unit count
set cin_side  57.75     ;# xcin, 20 pF drawn as four (m=4)
set ceq_side  22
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

# array: unit pitch, row pitch, and the row of each cell's An unit (even columns, odd columns)
set pitch 6.8
set row_pitch 21
set rows 6
set an_rows {2 3}

# cell of each array column, so that the cells switched on first sit at the centre
set order {7 5 3 1 0 2 4 6}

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

# via stack from metal lo to metal hi, centred on x y; a lone metal 3 pad needs 0.144 um2
proc stack {x y lo hi} {
    set x [g $x]
    set y [g $y]
    for {set k $lo} {$k <= $hi} {incr k} {
        set h [expr {($k > $lo && $k < $hi) || $k == 3 ? 0.25 : 0.15}]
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

# Vias cover part of each stripe, so that source and drain face each other on metal 2
# only where up and down extensions overlap.
proc mos {model x y size {cover 100} {vias 40}} {
    global gate_l
    lassign $size width fingers
    set w [expr {double($width) / $fingers}]
    device $model $x $y [list w $w l $gate_l nf $fingers guard 0 conn_gates 1 viagate 0 botc 0 topc 1 viasrc $vias viadrn $vias diffcov $cover]
}

# metal 5 to TopMetal1 landing
proc up6 {x y} {
    r metal5 [expr {$x-0.7}] [expr {$y-0.7}] [expr {$x+0.7}] [expr {$y+0.7}]
    r via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
    r metal6 [expr {$x-1}] [expr {$y-1}] [expr {$x+1}] [expr {$y+1}]
}

proc cap {cx cy side} {
    device cap_cmim $cx $cy [list w [g $side] l [g $side] wmax 75 lmax 75]
}

# channel tracks under the whole core, nearest the devices first
set track(vss) -1.8
set track(vdd) -3.1
set names {- vbn vgpp vgpn vcn vcp vcm1 vbm en enb}
foreach bank {p n} {foreach i {0 1 2 3 4 5 6 7} {lappend names ncg$bank$i}}
foreach bank {p n} {foreach i {0 1 2 3 4 5 6 7} {lappend names pcg$bank$i}}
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

# metal 3 from a pin at x y down to the trunk, via 3 on it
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

# rails of a device row at base: metal 2, n-tap under vdd, p-tap under vss, n-well over the top half
set rail_vss {0 1.0}
set rail_vdd {18.1 19.1}
set pmos_bottom 8.44
set unit_tops {17.6 14.12 7.64 3.79}

proc rails {x0 x1 base} {
    global pmos_bottom
    r metal2 $x0 [expr {$base+18.1}] $x1 [expr {$base+19.1}]
    r metal2 $x0 $base $x1 [expr {$base+1.0}]
    r nwell [expr {$x0 - 0.5}] [expr {$base+$pmos_bottom}] [expr {$x1 + 0.5}] [expr {$base+19.5}]
    r nsd $x0 [expr {$base+18.3}] $x1 [expr {$base+18.9}]
    r nsc [expr {$x0 + 0.1}] [expr {$base+18.4}] [expr {$x1 - 0.1}] [expr {$base+18.8}]
    r via1 [expr {$x0 + 0.1}] [expr {$base+18.4}] [expr {$x1 - 0.1}] [expr {$base+18.8}]
    r psd $x0 [expr {$base+0.2}] $x1 [expr {$base+0.8}]
    r psc [expr {$x0 + 0.1}] [expr {$base+0.3}] [expr {$x1 - 0.1}] [expr {$base+0.7}]
    r via1 [expr {$x0 + 0.1}] [expr {$base+0.3}] [expr {$x1 - 0.1}] [expr {$base+0.7}]
    foreach edge [list [expr {$x0 - 1.6}] [expr {$x1 + 1.0}]] {
        r psd $edge [expr {$base+0.2}] [expr {$edge + 0.6}] [expr {$base+7.5}]
        r psc [expr {$edge + 0.1}] [expr {$base+0.3}] [expr {$edge + 0.5}] [expr {$base+7.4}]
    }
    r psd [expr {$x0 - 1.6}] [expr {$base+0.2}] $x0 [expr {$base+0.8}]
    r psc [expr {$x0 - 1.5}] [expr {$base+0.3}] [expr {$x0 + 0.1}] [expr {$base+0.7}]
    r psd $x1 [expr {$base+0.2}] [expr {$x1 + 1.6}] [expr {$base+0.8}]
    r psc [expr {$x1 - 0.1}] [expr {$base+0.3}] [expr {$x1 + 1.5}] [expr {$base+0.7}]
}

# stacked column on a row at base: devices top-down as {model size up down top}, a metal 2 bar
# between each two. Returns {role x y ...} for the gates (at their gutter slots) and for the bars
# named in tracks (lifted to metal 3 at their offsets from the centre).
proc column {x0 base width devices gates tracks slots} {
    global rail_vdd unit_mpc unit_mnc cover
    set xc [expr {$x0 + $width / 2.0}]
    set gutter [expr {$x0 + $width + 0.6}]
    set bar_bottom [lindex $rail_vdd 0]
    set pins {}
    set n 0
    foreach spec $devices {
        lassign $spec model size up down top
        lassign $size total fingers
        set w [expr {double($total) / $fingers}]
        set below [expr {[string match *pmos $model] ? 0.405 : 0.275}]
        set y [expr {$base + $top - 0.275 - $w/2}]
        mos $model $xc $y $size [expr {$size in [list $unit_mpc $unit_mnc] ? $cover : 100}] $::vias
        set xs [stripes $xc $fingers]
        set ytop [expr {$base + ($up eq "vdd" ? [lindex $rail_vdd 0] + 0.5 : $bar_bottom + 0.4)}]
        extend $xs 0 $y $ytop
        if {$down eq "vss"} {
            extend $xs 1 $y [expr {$base + 0.5}]
        } else {
            set bar_bottom [expr {$y - $base - $w/2 - $below - 0.6}]
            set yb [expr {$base + $bar_bottom}]
            extend $xs 1 $y $yb
            r metal2 $x0 $yb [expr {$x0 + $width}] [expr {$yb + 0.4}]
            if {[dict exists $tracks $down]} {
                set xd [expr {$xc + [dict get $tracks $down]}]
                stack $xd [expr {$yb + 0.2}] 2 3
                lappend pins $down $xd [expr {$yb + 0.2}]
            }
        }
        set xg [expr {$gutter + [lindex $slots $n]}]
        lappend pins [lindex $gates $n] $xg [gate $xc $y $w $xg]
        incr n
    }
    return $pins
}

# dummy column: unit devices with every terminal on its rail
proc dummy {x0 base} {
    global unit_mn unit_mp unit_mnc unit_mpc unit_tops rail_vdd
    set xc [expr {$x0 + 1.48}]
    set gutter [expr {$x0 + 3.56}]
    foreach model {sg13_lv_pmos sg13_lv_pmos sg13_lv_nmos sg13_lv_nmos} \
            size [list $unit_mp $unit_mpc $unit_mnc $unit_mn] top $unit_tops {
        set w [expr {double([lindex $size 0]) / [lindex $size 1]}]
        mos $model $xc [expr {$base + $top - 0.275 - $w/2}] $size
        set gy [expr {$base + $top - 0.15}]
        r metal1 $xc [expr {$gy-0.08}] $gutter [expr {$gy+0.08}]
        stack $gutter $gy 1 2
    }
    r metal2 [expr {$x0 - 0.1}] [expr {$base + 8.3}] [expr {$gutter + 1.2}] [expr {$base + [lindex $rail_vdd 0]}]
    r metal2 [expr {$x0 - 0.1}] [expr {$base + 1.0}] [expr {$gutter + 1.8}] [expr {$base + 8.0}]
}

# spine pieces: array spine(net,y) holds the x span of one metal 4 spine
proc spine {net x y} {
    global spine
    set key "$net [g $y]"
    if {[info exists spine($key)]} {
        lassign $spine($key) lo hi
        set spine($key) [list [expr {min($lo,$x)}] [expr {max($hi,$x)}]]
    } else {
        set spine($key) [list $x $x]
    }
}

# one gm unit of cell i in bank p (Ap) or n (An). An's gate and output spines run 2 um off
# Ap's, so both banks' spines can share a row without much coupling between them.
set step {gp -2.0 gn -2.0 out 2.0}
proc unit {x0 base cell bank} {
    global unit_mn unit_mp unit_mnc unit_mpc unit_tops step lines
    lassign $unit_tops top_mp top_mpc top_mnc top_mn
    if {$bank eq "p"} {
        set slots {0 0.6 1.2 0}
        set tracks {dp -1.6 out 0 dn 1.55}
    } else {
        set slots {0 1.8 2.4 0}
        set tracks {out 0}
    }
    set pins [column $x0 $base 2.96 [list \
        [list sg13_lv_pmos $unit_mp vdd dp $top_mp] \
        [list sg13_lv_pmos $unit_mpc dp out $top_mpc] \
        [list sg13_lv_nmos $unit_mnc out dn $top_mnc] \
        [list sg13_lv_nmos $unit_mn dn vss $top_mn]] \
        {gp pcg ncg gn} $tracks $slots]
    foreach {role x y} $pins {
        switch $role {
            gp - gn - out {
                set to [expr {$bank eq "p" ? $y : $y + [dict get $step $role]}]
                r metal3 [expr {$x-0.15}] [expr {min($y,$to)-0.25}] [expr {$x+0.15}] [expr {max($y,$to)+0.25}]
                stack $x $to 3 4
                spine $role$bank $x $to
            }
            pcg - ncg {drop $role$bank$cell $x $y}
            dp - dn {lappend lines($role$cell) $x $y}
        }
    }
}

# rppd standing at x with its centre at cy; returns the top end and the foot of the bottom end,
# which steps right so that a drop from the top end can pass it
proc resistor {x cy size} {
    lassign $size w l
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    device rppd $x $cy [list w $w l $l bar 0 guard 0]
    set yt [expr {$cy + $l/2 + 0.24}]
    set yb [expr {$cy - $l/2 - 0.24}]
    r metal2 [expr {$x-0.2}] [expr {$yt-0.2}] [expr {$x+0.2}] [expr {$yt+0.2}]
    stack $x $yt 2 3
    set xr [expr {$x + $w/2 + 0.8}]
    r metal2 $x [expr {$yb-0.15}] $xr [expr {$yb+0.15}]
    stack $xr $yb 2 3
    return [list $x $yt $xr $yb]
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

# floorplan, x from the pad side
set cin_x {35.475 97.475}
set cin_y {29.475 91.475}
set column_x 130
set line_x [dict create gpp 194 gnp 197 gpn 200 gnn 203]
set strap_y [dict create gpp 90 gnp 10 gpn 130 gnn 170]
set row_start 207
set array_start [expr {$row_start + 1 + $pitch}]
set row_end 280
set out_x [dict create outn 283 outp 286]
set control_x 322
set pocket 126

# gm array: each column holds one cell, with its An unit in a middle row
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row * $row_pitch}]
    rails $row_start $row_end $base
    dummy [expr {$row_start + 1}] $base
    for {set c 0} {$c < 8} {incr c} {
        set bank [expr {$row == [lindex $an_rows [expr {$c % 2}]] ? "n" : "p"}]
        unit [expr {$array_start + $c * $pitch}] $base [lindex $order $c] $bank
    }
    dummy [expr {$array_start + 8 * $pitch}] $base
    stack 277 [expr {$base + 18.6}] 2 3
    drop vdd 277 [expr {$base + 18.6}]
    stack 278.2 [expr {$base + 0.5}] 2 3
    drop vss 278.2 [expr {$base + 0.5}]
}

# each cell's dp and dn run up its column on metal 3
foreach key [array names lines] {
    set ys {}
    foreach {x y} $lines($key) {lappend ys $y}
    set ys [lsort -real $ys]
    r metal3 [expr {$x-0.15}] [lindex $ys 0] [expr {$x+0.15}] [lindex $ys end]
}

# spines and their metal 5 joins, gates left of the array and outputs right of it
foreach key [array names spine] {
    lassign $key net y
    lassign $spine($key) lo hi
    if {[dict exists $line_x $net]} {
        set lo [dict get $line_x $net]
        set xl $lo
    } else {
        set hi [dict get $out_x $net]
        set xl $hi
    }
    r metal4 [expr {$lo-0.15}] [expr {$y-0.15}] [expr {$hi+0.15}] [expr {$y+0.15}]
    r via4 [expr {$xl-0.1}] [expr {$y-0.1}] [expr {$xl+0.1}] [expr {$y+0.1}]
    lappend joins($net) $y
}
foreach net {outp outn} {
    set ys [lsort -real $joins($net)]
    set x [dict get $out_x $net]
    r metal5 [expr {$x-0.4}] [expr {[lindex $ys 0]-0.4}] [expr {$x+0.4}] [expr {[lindex $ys end]+0.4}]
}

# coupling caps, Ap's under An's
set ap_x [expr {$column_x + 0.6 + [g $ccap_side]/2}]
set an_x [expr {$column_x + [g $ccap_side] + 1.2 - 0.6 - [g $ccan_side]/2}]
set column_edge [expr {$column_x + [g $ccap_side] + 1.2}]
cap $ap_x [expr {0.6 + [g $ccap_side]/2}] $ccap_side
cap $ap_x [expr {63.15 + 0.6 + [g $ccap_side]/2}] $ccap_side
cap $an_x [expr {126.3 + 0.6 + [g $ccan_side]/2}] $ccan_side
cap $an_x [expr {160.75 + 0.6 + [g $ccan_side]/2}] $ccan_side
r metal6 140 58 146 65
r metal6 165 156 171 162.5

# Each line's strap crosses only the outer lines, and only where they have ended.
foreach net {gpp gnp gpn gnn} {
    set x [dict get $line_x $net]
    set y [dict get $strap_y $net]
    set ys [lsort -real [concat $joins($net) $y 62]]
    r metal5 [expr {$x-0.4}] [expr {[lindex $ys 0]-0.4}] [expr {$x+0.4}] [expr {[lindex $ys end]+0.4}]
    r metal5 [expr {$column_edge - 1}] [expr {$y-0.5}] $x [expr {$y+0.5}]
}

# gate bias resistors under the lines
foreach {net bias} {gpp vgpp gnp vbn gpn vgpn gnn vbn} {
    lassign [resistor [dict get $line_x $net] 32.26 $r_bias] xt yt xr yb
    stack $xt $yt 3 5
    drop $bias $xr $yb
}

# Cin, bottom plates (in) joined on metal 5 and top plates (x) on TopMetal1
foreach cx $cin_x {foreach cy $cin_y {cap $cx $cy $cin_side}}
r metal5 15 58 25 63
r metal5 77 58 87 63
r metal5 64 10 69 20
r metal6 40 57 46 64
r metal6 105 57 111 64
r metal6 63 40 70 46
r metal6 125 20 132 26
r metal6 125 90 132 96

# pad resistor
lassign [resistor 2 30 $r_pd] xt yt xr yb
stack $xt $yt 3 5
r metal5 1.7 [expr {$yt-0.5}] 7 [expr {$yt+0.5}]
drop vss $xr $yb
set in_label [list 4 $yt]

# matching stage and follower over Cin
set base $pocket
r metal2 56 $base 140 [expr {$base+1}]
r metal2 56 [expr {$base+18.1}] 120 [expr {$base+19.1}]
r nwell 56.5 [expr {$base+$pmos_bottom}] 83 [expr {$base+19.5}]
r nsd 57 [expr {$base+18.3}] 82.5 [expr {$base+18.9}]
r nsc 57.1 [expr {$base+18.4}] 82.4 [expr {$base+18.8}]
r via1 57.1 [expr {$base+18.4}] 82.4 [expr {$base+18.8}]
r psd 56 [expr {$base+0.2}] 108.5 [expr {$base+0.8}]
r psc 56.1 [expr {$base+0.3}] 108.4 [expr {$base+0.7}]
r via1 56.1 [expr {$base+0.3}] 108.4 [expr {$base+0.7}]
stack 57.2 [expr {$base+0.5}] 2 3
drop vss 57.2 [expr {$base+0.5}]
stack 57.8 [expr {$base+18.6}] 2 3
drop vdd 57.8 [expr {$base+18.6}]

set pins [column 60 $base 18.72 [list \
    [list sg13_lv_pmos $match_mp1 vdd y 17.6] \
    [list sg13_lv_nmos $match_mn1c y n1 7.64] \
    [list sg13_lv_nmos $match_mn1 n1 vss 4.29]] {gpm vcm1 x} {y 0} {0 0.6 1.2}]
foreach {net px py} $pins {set pin($net) [list $px $py]}
set pins [column 94 $base 12.48 [list [list sg13_lv_nmos $follow_mf vdd yf 7.64]] {gf} {yf 0} {0}]
foreach {net px py} $pins {set pin($net) [list $px $py]}
lassign [resistor 86 [expr {$base+8}] $r_f] rf_yx rf_yy rf_xx rf_xy

lassign $pin(vcm1) px py
drop vcm1 $px $py

# x: Mn1's gate, Rf, Cp's bottom plate, and down to Cin on TopMetal1
lassign $pin(x) px py
r metal3 [expr {$px-0.15}] [expr {$py-0.15}] [expr {$rf_xx+0.15}] [expr {$py+0.15}]
r metal3 [expr {$rf_xx-0.15}] [expr {$py-0.15}] [expr {$rf_xx+0.15}] $rf_xy
set xx [expr {$px + 0.8}]
stack $xx $py 3 5
up6 $xx $py
r metal5 [expr {$xx-0.4}] $py [expr {$xx+0.4}] 149
r metal6 [expr {$xx-1}] 119 [expr {$xx+1}] [expr {$py+1}]
cap 76.6 164.6 $cp_side

# gpm: Mp1's gate to Cp's top plate and Rbm
lassign $pin(gpm) px py
r metal3 [expr {$px-0.15}] $py [expr {$px+0.15}] 146
stack $px 146 3 5
up6 $px 146
r metal6 [expr {$px-1}] 145 [expr {$px+1}] 150
lassign [resistor 50 155.26 $r_bias] xt yt xr yb
stack $xt $yt 3 5
up6 $xt $yt
r metal6 [expr {$xt-1}] [expr {$yt-1}] 66 [expr {$yt+1}]
r metal6 64 179 66 [expr {$yt+1}]
drop vbm $xr $yb

# y: Mn1c and Mp1 drains, Rf on metal 2, Cc's top plate on TopMetal1
lassign $pin(y) px py
r metal2 78.72 [expr {$py-0.2}] [expr {$rf_yx+0.2}] [expr {$py+0.2}]
r metal2 [expr {$rf_yx-0.2}] $rf_yy [expr {$rf_yx+0.2}] [expr {$py+0.2}]
stack $px $py 3 5
up6 $px $py
r metal6 [expr {$px-1}] [expr {$py-1}] 98 [expr {$py+1}]
r metal6 96 [expr {$py-1}] 98 151.5
cap 108.6 163.6 $cc_side

# gf: the follower's gate to Cc's bottom plate and Rg
lassign $pin(gf) px py
stack $px $py 3 5
r metal5 [expr {$px-0.4}] $py [expr {$px+0.4}] 150.6
lassign [resistor 125 158.24 $r_bias] xt yt xr yb
drop vdd $xr $yb
stack $xt $yt 3 5
r metal5 115.5 [expr {$yt-0.5}] [expr {$xt+0.4}] [expr {$yt+0.5}]
r metal5 115.5 176 116.5 [expr {$yt+0.5}]

# yf: the follower's source, Rs and the An caps' top plates on TopMetal1
lassign $pin(yf) px py
stack $px $py 3 5
up6 $px $py
r metal6 [expr {$px-1}] [expr {$py-1}] 163 [expr {$py+1}]
lassign [resistor 133 128.2 $r_s] xt yt xr yb
stack $xt $yt 3 5
up6 $xt $yt
r metal2 131 [expr {$yb-0.15}] 135 [expr {$base+0.5}]

# Ceq on outp, its bottom plate down to the vss track
cap 300.6 12.6 $ceq_side
r metal6 285 13 291 15
up6 286 14
r metal5 301.2 -0.5 303.2 1.5
stack 302.2 -0.2 3 5
drop vss 302.2 -0.2

# enable controls in a row right of the array
set x $control_x
foreach i {0 1 2 3 4 5 6 7} {
    control $x $i p
    control [expr {$x + 15}] $i n
    set x [expr {$x + 30}]
}
rails [expr {$control_x - 2.5}] $x 0
stack [expr {$control_x - 2}] 18.6 2 3
drop vdd [expr {$control_x - 2}] 18.6
stack [expr {$control_x - 1.4}] 0.5 2 3
drop vss [expr {$control_x - 1.4}] 0.5

# bypass caps: An's over the controls, Ap's under the channel
set row_a 25
set row_b [expr {$channel_bottom - 1.5}]
set x $control_x
foreach i {0 1 2 3 4 5 6 7} {
    set x [mim $x [dict get $dcn_side 1] ncgn$i vss a]
    set x [mim $x [dict get $dcp_side 1] pcgn$i vdd a]
}
set x 0
foreach i {0 1 2 3 4 5 6 7} {
    set x [mim $x [dict get $dcn_side 5] ncgp$i vss b]
    set x [mim $x [dict get $dcp_side 5] pcgp$i vdd b]
}

# trunks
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
    switch $port {
        in {lassign $in_label lx ly; set layer metal5}
        outp - outn {set lx [dict get $out_x $port]; set ly 60; set layer metal5}
        default {set lx [lindex $span($port) 0]; set ly [trackof $port]; set layer metal4}
    }
    box [g [expr {$lx - 0.1}]] [g [expr {$ly - 0.1}]] [g [expr {$lx + 0.1}]] [g [expr {$ly + 0.1}]]
    label $port c $layer
    port make $index
    incr index
}

select top cell
puts "lnta_core: [box values] um"
gds write $out/lnta_core.gds
quit -noprompt
