drc off
load ota_core -force

# ROWS
# Each row gives its distance from the row below (gap, from the top of that
# row's active area to the bottom of its own, counted from y = 0 for the
# first row), the net of its ties, its tracks
# as offsets from its bottom edge y (source and drain tracks over or above the
# fingers, gate tracks below), and its devices as name, type, finger width,
# length, fingers, left edge of the active area (x) and the drain, gate and
# source nets. Drains are the even strips of a device, sources the odd ones.
# The core is mirrored about x = 0, with the foldp side on the left. Single
# devices on the right have drain and source swapped to mirror those on the
# left. Mirror nets (outn and outp) may share a track on either side. All
# lengths are in um. A gap of 3.0 holds the tie bar and up to three gate tracks.
# Each further track, a gate track or one above the fingers of the row below,
# needs 0.8 more.
set rows {
    N1 {gap 44.4 tie vss sd {drivep 0.5 driven 0.5 foldp 2.5 foldn 4.5} gate {vbn -0.9} devices {
        {Mqp   nmos 1.5 3 1 -23.58 drivep vbn vss}
        {Dn1a  nmos 10.5 3 1 -19.30 vss   vss  vss}
        {Msp_a nmos 10.5 3 2 -15.02 foldp vbn  vss}
        {Msn_a nmos 10.5 3 2  -7.36 foldn vbn  vss}
        {Msn_b nmos 10.5 3 2   0.30 foldn vbn  vss}
        {Msp_b nmos 10.5 3 2   7.96 foldp vbn  vss}
        {Dn1b  nmos 10.5 3 1  15.62 vss   vss  vss}
        {Mqn   nmos 1.5 3 1  19.90 vss   vbn  driven}}}
    N2 {gap 3.0 tie vss sd {foldp 1.5 foldn 3.0 outn 6.0 outp 7.5} gate {vbnc -0.9} devices {
        {Dn2a  nmos 10 1 1 -6.54 vss  vss  vss}
        {Mcp_a nmos 10 1 1 -4.26 outn vbnc foldp}
        {Mcn_a nmos 10 1 1 -1.98 outp vbnc foldn}
        {Mcn_b nmos 10 1 1  0.30 outp vbnc foldn}
        {Mcp_b nmos 10 1 1  2.58 outn vbnc foldp}
        {Dn2b  nmos 10 1 1  4.86 vss  vss  vss}}}
    N3 {gap 3.0 tie vss sd {foldp 0.8 foldn 1.6 sensep 2.4 sensen 2.4 drivep 3.2 driven 3.2}
        gate {foldp -0.9 foldn -0.9 drivep -1.7 driven -1.7} devices {
        {Dn3a  nmos 16  1 1 -22.48 vss    vss    vss}
        {Mbp   nmos 16  1 2 -20.20 foldn  drivep vss}
        {Mrp   nmos 8   1 1 -16.54 drivep drivep vss}
        {Msp2  nmos 2.5 6 1 -14.26 vss    foldp  sensep}
        {Mkp   nmos 2   6 1  -6.98 foldp  foldp  vss}
        {Mkn   nmos 2   6 1   0.30 vss    foldn  foldn}
        {Msn2  nmos 2.5 6 1   7.58 sensen foldn  vss}
        {Mrn   nmos 8   1 1  14.86 vss    driven driven}
        {Mbn   nmos 16  1 2  17.14 foldp  driven vss}
        {Dn3b  nmos 16  1 1  20.80 vss    vss    vss}}}
    N4 {gap 4.6 tie vss sd {outn 1.55 outp 1.55 rn 2.35 rp 2.35 vtn 3.15 vtp 3.15 vctl 3.95 replica 3.95 vcm 4.75 vbcm 5.55 foldp 6.35 foldn 6.35}
        gate {enb -0.9 p1e -1.7 p2 -2.5 p2b -3.3 rdyb -4.1} devices {
        {Ndtn nmos 0.5 0.5 1 -12.68 vtn  p2b vtn}
        {Mzp  nmos 1 0.5 1 -10.68 foldp enb vss}
        {Nrn2 nmos 1 0.5 1  -8.68 vtn   p2  vbcm}
        {Nrn1 nmos 1 0.5 1  -6.68 rn    p2  vcm}
        {Nsn1 nmos 1 0.5 1  -4.68 rn    p1e outn}
        {Nz   nmos 1 0.5 1  -0.59 vctl  rdyb vbcm}
        {Nsp1 nmos 1 0.5 1   3.50 outp  p1e rp}
        {Nrp1 nmos 1 0.5 1   5.50 vcm   p2  rp}
        {Nrp2 nmos 1 0.5 1   7.50 vbcm  p2  vtp}
        {Mzn  nmos 1 0.5 1   9.50 vss   enb foldn}
        {Ndtp nmos 0.5 0.5 1 11.50 vtp  p2b vtp}
        {Mpark nmos 0.5 0.5 1 13.50 replica enb vbcm}}}
    P1 {gap 10.4 tie vdd sd {outn 1.55 outp 1.55 rn 2.35 rp 2.35 vtn 3.15 vtp 3.15 vctl 3.95 vcm 4.75 vbcm 5.55}
        gate {rdy -0.9 p1eb -1.7 p2b -2.5 p2 -3.3 p1e -4.1} devices {
        {Pdtn pmos 0.5 0.5 1 -12.68 vtn  p2   vtn}
        {Prn2 pmos 1 0.5 1 -10.68 vtn  p2b  vbcm}
        {Prn1 pmos 1 0.5 1  -8.68 rn   p2b  vcm}
        {Psn1 pmos 1 0.5 1  -6.68 rn   p1eb outn}
        {Psn2 pmos 1 0.5 1  -4.68 vtn  p1eb vctl}
        {Pdcn pmos 0.5 0.5 1 -2.68 vctl p1e  vctl}
        {Pz   pmos 2 0.5 1  -0.59 vctl rdy  vbcm}
        {Pdcp pmos 0.5 0.5 1  1.50 vctl p1e  vctl}
        {Psp2 pmos 1 0.5 1   3.50 vctl p1eb vtp}
        {Psp1 pmos 1 0.5 1   5.50 outp p1eb rp}
        {Prp1 pmos 1 0.5 1   7.50 vcm  p2b  rp}
        {Prp2 pmos 1 0.5 1   9.50 vbcm p2b  vtp}
        {Pdtp pmos 0.5 0.5 1 11.50 vtp  p2   vtp}}}
    P2 {gap 6.4 tie vdd sd {sensep 0.8 sensen 0.8 topn 1.6 topp 1.6 drivep 2.4 driven 2.4} gate {sensep -0.9 sensen -0.9} devices {
        {Dp2a pmos 16 1 1 -12.48 vdd    vdd    vdd}
        {Mup  pmos 16 1 2 -10.20 topn   sensep vdd}
        {Mop  pmos 8  1 1  -6.54 drivep sensep vdd}
        {Mdp  pmos 4  1 1  -4.26 sensep sensep vdd}
        {Dp2b pmos 4  1 1  -1.98 vdd    vdd    vdd}
        {Dp2c pmos 4  1 1   0.30 vdd    vdd    vdd}
        {Mdn  pmos 4  1 1   2.58 vdd    sensen sensen}
        {Mon  pmos 8  1 1   4.86 vdd    sensen driven}
        {Mun  pmos 16 1 2   7.14 topp   sensen vdd}
        {Dp2d pmos 16 1 1  10.80 vdd    vdd    vdd}}}
    P3 {gap 3.0 tie vdd sd {topn 1.5 topp 3.0 replica 4.5} gate {vtop -0.9 vbcm -1.7} devices {
        {Dp3a  pmos 5   1 1 -21.24 vdd     vdd  vdd}
        {Mtr_a pmos 3.8 1 4 -18.96 replica vbcm vdd}
        {Mtn_a pmos 5   1 4 -12.54 topn    vtop vdd}
        {Mtp_a pmos 5   1 4  -6.12 topp    vtop vdd}
        {Mtp_b pmos 5   1 4   0.30 topp    vtop vdd}
        {Mtn_b pmos 5   1 4   6.72 topn    vtop vdd}
        {Mtr_b pmos 3.8 1 4  13.14 replica vbcm vdd}
        {Dp3b  pmos 5   1 1  19.56 vdd     vdd  vdd}}}
    P4 {gap 3.0 tie vdd sd {topn 1.0 topp 2.0 replica 3.0 vbcm 4.0 outn 5.0 outp 6.0} gate {vbpc -0.9} devices {
        {Dp4a  pmos 8   1 1 -8.82 vdd  vdd  vdd}
        {Mcr_a pmos 6.4 1 1 -6.54 vbcm vbpc replica}
        {Mpn_a pmos 8   1 1 -4.26 outn vbpc topn}
        {Mpp_a pmos 8   1 1 -1.98 outp vbpc topp}
        {Mpp_b pmos 8   1 1  0.30 outp vbpc topp}
        {Mpn_b pmos 8   1 1  2.58 outn vbpc topn}
        {Mcr_b pmos 6.4 1 1  4.86 vbcm vbpc replica}
        {Dp4b  pmos 8   1 1  7.14 vdd  vdd  vdd}}}
    P5 {gap 7.0 tie tail sd {foldp 3.0 foldn 6.0} gate {inp -0.9 inn -1.7} devices {
        {Dp5a  pmos 10 0.5 1 -8.56 tail  tail tail}
        {Minp_a pmos 10 0.5 3 -6.78 foldp inp tail}
        {Minn_a pmos 10 0.5 3 -3.24 foldn inn tail}
        {Minn_b pmos 10 0.5 3  0.30 foldn inn tail}
        {Minp_b pmos 10 0.5 3  3.84 foldp inp tail}
        {Dp5b  pmos 10 0.5 1  7.38 tail  tail tail}}}
    P6 {gap 6.9 tie vdd sd {sensep 0.4 sensen 0.4 tail 4.0} gate {vbp -0.9} devices {
        {Mlp   pmos 0.8 2 1 -11.47 sensep vbp vdd}
        {Dp6a  pmos 9 2 1 -8.19 vdd  vdd vdd}
        {Mtail pmos 9 2 4 -4.91 tail vbp vdd}
        {Dp6b  pmos 9 2 1  5.51 vdd  vdd vdd}
        {Mln   pmos 0.8 2 1  8.79 vdd  vbp sensen}}}
}

# TIES
# Inner edge of the tie columns of each net. Rows with the same tie net share
# the bar between them. The input pair sits in a well of its own, tied to its
# sources, because its bulk is the tail node.
set tie_half {vss 30.5 vdd 30.5 tail 9.6}

# CAPACITORS
# Side of the square MIM in um, then name, kind, side of the axis and the nets
# of the top and bottom plates. The Cc row lies below the lowest tie bar and
# the Cr row below it, each pair 2.3 apart across the axis, where the two Cc
# bottom plates (vctl) meet. The 1 pF Cr reaches out to x = 28.1, so the rn
# and vtn trunks run outside it, at 30 and 31. Over the Cr, the Metal5 landing
# of the rn trunk would short to the bottom plate.
set cap_size {Cc 11.5 Cr 25.78}
set caps {
    {Ccn Cc -1 outn vctl}
    {Ccp Cc  1 outp vctl}
    {Crn Cr -1 rn   vtn}
    {Crp Cr  1 rp   vtp}
}

# TRUNKS
# One Metal4 line per net that joins several rows, or its gate and source or
# drain tracks in one row, or a capacitor. Each pair of mirror nets gets tracks
# of mirror-image extent in every row, so that the inner device of a
# common-centroid row carries as much track as the outer one.
set mirrors {foldp foldn outp outn topp topn sensep sensen drivep driven rp rn vtp vtn inp inn}
set trunks {
    vctl 0.0 tail 1.0 vcm -2.2 vbcm 2.2 p1e -1.6 p2 -1.0 p2b 1.6 foldp -3.0 foldn 3.0
    topn -4.0 topp 4.0 sensep -5.0 sensen 5.0 drivep -6.0 driven 6.0
    outn -27.0 outp 27.0 rn -30.0 rp 30.0 vtn -31.0 vtp 31.0 replica 7.0
}

# PORTS
# In the order of the schematic, each on a track of the named row or on a tie bar.
set ports {
    inp {P5 gate} inn {P5 gate} outp {N2 sd} outn {N2 sd} vctl {N4 sd} vtop {P3 gate}
    vcm {N4 sd} vbp {P6 gate} vbpc {P4 gate} vbnc {N2 gate} vbn {N1 gate} vbcm {N4 sd}
    p1e {N4 gate} p1eb {P1 gate} p2 {N4 gate} p2b {P1 gate} rdy {P1 gate} rdyb {N4 gate} enb {N4 gate}
    vdd tie vss tie
}

# DRAWING HELPERS
proc grid {v} {return [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {layer x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Extends the track of a net in a row to take in x.
proc reach {row net x} {
    global span
    if {[info exists span($row,$net)]} {
        lassign $span($row,$net) low high
        set span($row,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($row,$net) [list $x $x]
    }
}

# The generator puts the cell's lower left corner at the box. For an NMOS that
# is the left edge of the active and the lower end of the poly, 0.37 below the
# active. For a PMOS it is the corner of its well, 0.62 out from the active.
# Gates are joined in Metal1 below the fingers. viagate 0 leaves out the
# generator's Metal2 gate pieces, which sit 0.1 from the drain strips (M2.b).
proc device {name type w l nf x y} {
    if {$type eq "pmos"} {set dx 0.62; set dy 0.62} else {set dx 0.0; set dy 0.37}
    set x0 [grid [expr {$x - $dx}]]
    set y0 [grid [expr {$y - $dy}]]
    box ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf conn_gates 1 topc 0 botc 1 viagate 0
    select cell $name
    set placed [lrange [box values] 0 1]
    if {abs([lindex $placed 0] - $x0) > 0.003 || abs([lindex $placed 1] - $y0) > 0.003} {
        error "$name placed at $placed, not at $x0 $y0"
    }
    select clear
}

# Joins the strip at x, whose upper end is y_end, to its net: the row's tie net
# in Metal1 up to the tie bar, any other net in Metal2 to its track.
proc strap {row net x y_end} {
    global track tie bar_above
    if {$net eq $tie($row)} {
        rect metal1 [expr {$x - 0.15}] $y_end [expr {$x + 0.15}] [expr {$bar_above($row) + 0.15}]
        return
    }
    set t $track($row,$net)
    rect metal2 [expr {$x - 0.1}] [expr {min($t, $y_end)}] [expr {$x + 0.1}] [expr {max($t, $y_end)}]
    via via2 $x $t
    reach $row $net $x
}

# A tie is active 0.6 wide with its contacts 0.15 inside the edges.
proc tie_rect {net x1 y1 x2 y2} {
    set kind [expr {$net eq "vss" ? "hvpsub" : "hvnsub"}]
    rect ${kind}diff $x1 $y1 $x2 $y2
    rect ${kind}diffcont [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# PLACE AND WIRE THE ROWS
# Metal1 carries the ties and rails, Metal2 the drops from the fingers, Metal3
# the tracks along each row and Metal4 the trunks between rows. The capacitor
# plates are Metal5 and TopMetal1.
# Row positions, tracks and tie bars. A bar is 0.6 high and given by its
# bottom edge. It lies 1.0 above the row below, and where the ties of the two
# rows differ the upper row has a bar of its own, with its top 1.4 below it.
set row_names {}
set top 0.0
foreach {row spec} $rows {
    set y [expr {$top + [dict get $spec gap]}]
    set tie($row) [dict get $spec tie]
    set height 0.0
    foreach entry [dict get $spec devices] {set height [expr {max($height, [lindex $entry 2])}]}
    foreach {net offset} [dict get $spec sd] {set track($row,$net) [expr {$y + $offset}]}
    foreach {net offset} [dict get $spec gate] {set track($row,gate,$net) [expr {$y + $offset}]}
    set pmos_row($row) [string match *pmos* [dict get $spec devices]]
    if {![llength $row_names]} {
        set bar_below($row) [expr {$y - 2.0}]
    } else {
        set below [lindex $row_names end]
        set bar_above($below) [expr {$top + 1.0}]
        set bar_below($row) [expr {$tie($below) eq $tie($row) ? $top + 1.0 : $y - 2.0}]
    }
    lappend row_names $row
    set row_y($row) $y
    set top [expr {$y + $height}]
}
set bar_above($row) [expr {$top + 1.0}]
foreach row $row_names {
    foreach bar [list $bar_below($row) $bar_above($row)] {
        if {![info exists bars($tie($row))] || $bar ni $bars($tie($row))} {lappend bars($tie($row)) $bar}
    }
}

foreach {row spec} $rows {
    set y $row_y($row)
    foreach entry [dict get $spec devices] {
        lassign $entry name type w l nf x drain gate source
        device $name $type $w $l $nf $x $y
        set pitch [expr {$l + 0.38}]
        set width [expr {$nf * $pitch + 0.3}]
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$x + 0.15 + $k * $pitch}]
            set net [expr {$k % 2 ? $source : $drain}]
            strap $row $net $sx [expr {$y + $w - 0.1}]
        }
        set gx [expr {$x + $width / 2.0}]
        if {$gate eq $tie($row)} {
            rect metal1 [expr {$gx - 0.15}] [expr {$bar_below($row) + 0.45}] [expr {$gx + 0.15}] [expr {$y - 0.2}]
        } else {
            set t $track($row,gate,$gate)
            rect metal1 [expr {$gx - 0.15}] [expr {$y - 0.75}] [expr {$gx + 0.15}] [expr {$y - 0.2}]
            via via1 $gx [expr {$y - 0.6}]
            rect metal2 [expr {$gx - 0.1}] $t [expr {$gx + 0.1}] [expr {$y - 0.6}]
            via via2 $gx $t
            reach $row gate,$gate $gx
        }
    }
}

# TIE BARS, COLUMNS AND WELLS
# Wells reach 0.7 past the n-type ties (NW.e1 asks 0.62 in thick oxide).
foreach net [array names bars] {
    set half [dict get $tie_half $net]
    set low [tcl::mathfunc::min {*}$bars($net)]
    set high [expr {[tcl::mathfunc::max {*}$bars($net)] + 0.6}]
    foreach bar $bars($net) {tie_rect $net -$half $bar $half [expr {$bar + 0.6}]}
    tie_rect $net [expr {-$half - 0.6}] $low -$half $high
    tie_rect $net $half $low [expr {$half + 0.6}] $high
    if {$net ne "vss"} {
        rect nwell [expr {-$half - 1.3}] [expr {$low - 0.7}] [expr {-$half + 0.7}] [expr {$high + 0.7}]
        rect nwell [expr {$half - 0.7}] [expr {$low - 0.7}] [expr {$half + 1.3}] [expr {$high + 0.7}]
    }
}
foreach row $row_names {
    if {!$pmos_row($row)} continue
    set half [expr {[dict get $tie_half $tie($row)] + 1.3}]
    rect nwell -$half [expr {$bar_below($row) - 0.7}] $half [expr {$bar_above($row) + 1.3}]
}

# The tail trunk lands on the ring's upper bar through a stack of vias.
set tail_y [expr {$bar_above(P5) + 0.3}]
set tail_x [dict get $trunks tail]
via via1 $tail_x $tail_y
via via2 $tail_x $tail_y
via metal2 $tail_x $tail_y 0.5
via metal3 $tail_x $tail_y 0.5
set track(ring,tail) $tail_y
reach ring tail $tail_x

# CAPACITOR PLATES
# A top plate leaves in TopMetal1 and drops through an island of Metal5 to its
# trunk. A bottom plate reaches its trunk in Metal5.
set low [tcl::mathfunc::min {*}$bars(vss)]
set half_cc [expr {[dict get $cap_size Cc] / 2.0 + 0.6}]
set half_cr [expr {[dict get $cap_size Cr] / 2.0 + 0.6}]
set cap_y(Cc) [expr {$low - 1.0 - $half_cc}]
set cap_y(Cr) [expr {$cap_y(Cc) - $half_cc - 1.5 - $half_cr}]
foreach entry $caps {
    lassign $entry name kind side top bottom
    set size [dict get $cap_size $kind]
    set half [expr {$size / 2.0 + 0.6}]
    set cx [expr {$side * (1.15 + $half)}]
    set cy $cap_y($kind)
    box [grid [expr {$cx - $half}]]um [grid [expr {$cy - $half}]]um [grid [expr {$cx - $half}]]um [grid [expr {$cy - $half}]]um
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    select clear
    set edge [expr {$cx + $side * ($size / 2.0 - 0.5)}]

    set tx [dict get $trunks $top]
    set ty [expr {$cy + $size / 4.0}]
    set vx [expr {$tx - $side * 1.0}]
    rect metal6 [expr {min($edge, $vx) - 1.0}] [expr {$ty - 1.0}] [expr {max($edge, $vx) + 1.0}] [expr {$ty + 1.0}]
    via via5 $vx $ty 0.9
    rect metal5 [expr {min($vx, $tx) - 0.45}] [expr {$ty - 0.45}] [expr {max($vx, $tx) + 0.45}] [expr {$ty + 0.45}]
    via via4 $tx $ty
    set track(cap,$top) $ty

    if {$bottom eq "vctl"} {
        rect metal5 [expr {-1.5}] [expr {$cy - 1.0}] 1.5 [expr {$cy + 1.0}]
        set by $cy
        set bx [dict get $trunks vctl]
    } else {
        set bx [dict get $trunks $bottom]
        set by [expr {$cy - $size / 4.0}]
        set plate [expr {$cx + $side * ($size / 2.0)}]
        rect metal5 [expr {min($plate, $bx) - 0.45}] [expr {$by - 0.5}] [expr {max($plate, $bx) + 0.45}] [expr {$by + 0.5}]
    }
    via via4 $bx $by
    set track(cap,$bottom) $by
}

# TRACKS AND TRUNKS
foreach {net x} $trunks {
    set low 1e9
    set high -1e9
    foreach key [array names track] {
        set parts [split $key ,]
        if {[lindex $parts end] ne $net} continue
        set t $track($key)
        set row [join [lrange $parts 0 end-1] ,]
        if {![info exists span($row,$net)] && [lindex $parts 0] ne "cap"} continue
        if {[lindex $parts 0] ne "cap" && [lindex $parts 0] ne "ring"} {
            reach $row $net $x
            via via3 $x $t
        } elseif {[lindex $parts 0] eq "ring"} {
            via via3 $x $t
        }
        set low [expr {min($low, $t)}]
        set high [expr {max($high, $t)}]
    }
    if {$low < $high} {rect metal4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]}
}

# Mirror-image extent for mirror nets, then a check that tracks sharing a
# height stay apart.
foreach key [array names span] {
    set net [lindex [split $key ,] end]
    set prefix [join [lrange [split $key ,] 0 end-1] ,]
    set partner [lindex $mirrors [expr {[lsearch $mirrors $net] ^ 1}]]
    if {[lsearch $mirrors $net] < 0 || ![info exists span($prefix,$partner)]} continue
    lassign $span($key) low high
    lassign $span($prefix,$partner) other_low other_high
    set span($key) [list [expr {min($low, -$other_high)}] [expr {max($high, -$other_low)}]]
    set span($prefix,$partner) [list [expr {-max($high, -$other_low)}] [expr {-min($low, -$other_high)}]]
}
foreach key [array names span] {
    foreach other [array names span] {
        if {$other eq $key || $track($other) != $track($key)} continue
        if {[join [lrange [split $other ,] 0 end-1]] ne [join [lrange [split $key ,] 0 end-1]]} continue
        lassign $span($key) low high
        lassign $span($other) other_low other_high
        if {$other_low < $high + 0.6 && $low < $other_high + 0.6} {error "tracks $key and $other overlap"}
    }
}

foreach key [array names span] {
    lassign $span($key) low high
    set t $track($key)
    if {$high - $low < 0.6} {
        set low [expr {($low + $high) / 2.0 - 0.3}]
        set high [expr {$low + 0.6}]
    }
    rect metal3 [expr {$low - 0.15}] [expr {$t - 0.15}] [expr {$high + 0.15}] [expr {$t + 0.15}]
}

# PORT LABELS
set index 1
foreach {name where} $ports {
    lassign $where row kind
    if {$row eq "tie"} {
        set x 0.0
        set y [expr {[lindex $bars($name) 0] + 0.3}]
        set layer metal1
    } else {
        set key [expr {$kind eq "gate" ? "$row,gate,$name" : "$row,$name"}]
        lassign $span($key) low high
        set x [expr {($low + $high) / 2.0}]
        set y $track($key)
        set layer metal3
    }
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    port make $index
    incr index
}

# OUTPUT
select top cell
puts "ota_core bounding box (um): [box values]"
file mkdir build/layout
gds write build/layout/ota_core.gds
quit -noprompt
