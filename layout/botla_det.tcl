# botla_det layout: the square-law detector, drawn from the kit's Magic device generators in the
# track style of layout/botla_bias.tcl.
#
# Built by `make build/layout/botla_det.gds` (or `make layout`): Magic runs this script in batch in
# build/layout (or $LAYOUT_OUT), writing botla_det.mag, its device cells and botla_det.gds; then
# layout/add_extblock.py adds the EXTBlock that Magic leaves off the rppd resistors.
#
# Every device is split into its fingers, each a kit cell in its own guard ring (MOS), and placed in
# rows. A row lies between two channels of Metal3 tracks, one track a net; every terminal is a
# straight Metal2 stub (Metal4 for a MIM) onto its net's track in the channel above or below, and a
# net on tracks in several channels has one Metal4 trunk left of the rows. Rows, bottom to top:
#   input   the eight coupling caps CS*, CR* as one row of unit cap_cmim, top plates up into the
#           gate channel (so gs1 gs2 gr1 gr2 never leave it, over one common span), RBS*/RBR*
#           mirrored at its ends, RLP and RLN beyond them
#   quad    MS1 MS2 MR1 MR2 in four fingers each, A B C D D C B A A B C D D C B A, two shorted
#           dummies at each end; gates down into the gate channel
#   casc    the regulated cascodes MCS | MCR mirrored about the centre, boosters outside them
#   res     RL, RSM and RBD, each in series segments of equal length, both ends up
#   mirror  MP1C MP2C, MP1 MP2 interleaved, MP2C MP1C (mirrored), booster loads outside, MPB/MPBC
#   ota     the zero logic, the memory MM and the memory and reset switches with their dummies at
#           the near end; MAT split about the input pair, MA1/MA2 interleaved in a well of their
#           own (tl); the PMOS switches in wells on s and vf
#   caps    CM, C1, C2, CVB, CBD
#   switch  the hold and readout switches as a mirror pair about the row's centre: MHPD MHP |
#           MHD MH | MDD MDDD | MDDP MDDPD, gates (hb, hh) down, vhold and vdet up onto one track,
#           each over its own half, in a channel that holds only vf vss vdd beside them
#   hold    CK CH | CD CKD above that channel, mirrored about the same centre
#   logicn, bias, logicp   the enable and hold logic, the bias devices and the off-state clamps
# MIM bottom plates face the driven side (inp_sw, inn_sw, vf, zb, vss). LVS merges the parallel
# fingers and the series segments and drops the shorted dummies.

units microns
set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(LAYOUT_OUT)]} {
    set out [file normalize $env(LAYOUT_OUT)]
} else {
    set out [file join $root build layout]
}
file mkdir $out
cd $out
file delete -force botla_det.mag botla_det_devs.mag

# ---------------------------------------------------------------- SIZES
# MOS: name type W(total, um) L nf drain gate source bulk; a finger is W/nf
set mos {
    MS1    n 20   0.3  4  ys   gs1  vss vss
    MS2    n 20   0.3  4  ys   gs2  vss vss
    MR1    n 20   0.3  4  yr   gr1  vss vss
    MR2    n 20   0.3  4  yr   gr2  vss vss
    MCS    n 80   1    8  ds   vgcs ys  vss
    MCR    n 80   1    8  s    vgcr yr  vss
    MBS    n 6    0.5  1  vgcs ys   vss  vss
    MBR    n 6    0.5  1  vgcr yr   vss  vss
    MBSL   p 5    1    1  vgcs pb   vdd  vdd
    MBRL   p 5    1    1  vgcr pb   vdd  vdd
    MP1    p 24   1    4  dp1  ds   vdd  vdd
    MP1C   p 64   0.5  8  ds   vcp  dp1  vdd
    MP2    p 24   1    4  dp2  ds   vdd  vdd
    MP2C   p 64   0.5  8  s    vcp  dp2  vdd
    MPB    p 24   1    3  dpb  pbd  vdd  vdd
    MPBC   p 8    0.5  2  s    vcp  dpb  vdd
    MM     n 4    2    1  s    gm   sm  vss
    MSW    n 0.7  0.13 1  s    zz   gm  vss
    MSWD   n 0.35 0.13 1  gm   zb   gm  vss
    MSWP   p 1.4  0.13 1  gm   zzb  s   s
    MSWPD  p 0.7  0.13 1  gm   zz   gm  s
    MAT    p 150   1    15 tl   pb   vdd  vdd
    MA1    p 210   0.3  21 na   s    tl  tl
    MA2    p 210   0.3  21 vf   x    tl  tl
    MAN1   n 6       1    1   na   na   vss vss
    MAN2   n 6       1    1   vf   na   vss vss
    MRS    n 2    0.13 1  vf   zz   x   vss
    MRSD   n 1    0.13 1  x    zb   x   vss
    MRSP   p 4    0.13 1  x    zzb  vf  vf
    MRSPD  p 2    0.13 1  x    zz   x   vf
    MH     n 8       0.13 1   vf   hb   vhold vss
    MHD    n 4       0.13 1   vhold hh  vhold vss
    MHP    p 16      0.13 1   vhold hh  vf  vdd
    MHPD   p 8       0.13 1   vhold hb  vhold vdd
    MDD    n 8       0.13 1   vdet vdd  vf  vss
    MDDD   n 4       0.13 1   vdet hh   vdet vss
    MDDP   p 16      0.13 1   vf   vss  vdet vdd
    MDDPD  p 8       0.13 1   vdet hb   vdet vdd
    IENP   p 1    0.13 1  enb  en   vdd vdd
    IENN   n 0.5  0.13 1  enb  en   vss vss
    IZ1P   p 1    0.13 1  zb   zero vdd vdd
    IZ1N   n 0.5  0.13 1  zb   zero vss vss
    IZ2P   p 1    0.13 1  zz   zb   vdd vdd
    IZ2N   n 1    0.13 1  zz   zb   nz  vss
    IZ3P   p 1    0.13 1  zz   en   vdd vdd
    IZ3N   n 1    0.13 1  nz   en   vss vss
    IZ4P   p 1    0.13 1  zzb  zz   vdd vdd
    IZ4N   n 0.5  0.13 1  zzb  zz   vss vss
    IH1P   p 1    0.13 1  hb   hold vdd vdd
    IH1N   n 0.5  0.13 1  hb   hold vss vss
    IH2P   p 1    0.13 1  hh   hb   vdd vdd
    IH2N   n 0.5  0.13 1  hh   hb   vss vss
    MOFVF  n 0.5  0.13 1  vf   enb  vss vss
    MOFVGCS n 0.5 0.13 1  vgcs enb  vss vss
    MOFVGCR n 0.5 0.13 1  vgcr enb  vss vss
    MOFTL  n 0.5  0.13 1  tl   enb  vss vss
    MOFDS  p 0.5  0.13 1  ds   en   vdd vdd
    MPD    p 40   1    4  pb   pb   vdd  vdd
    MNEN   n 4    0.13 1  ibdet en  pb  vss
    MPOF   p 1    0.13 1  pb   en   vdd vdd
    MPVB   p 20   1    2  vbn  pb   vdd  vdd
    MNVB   n 10   0.3  2  vbn  vbn  vss vss
    MPCP   p 1.5  1    1  vcp  vcp  vdd  vdd
    MNCP   n 8    0.3  1  vcp  vbn  vss  vss
    MOFVBN n 0.5  0.13 1  vbn  enb  vss vss
    MOFVCP p 0.5  0.13 1  vcp  en   vdd vdd
    MPBD   p 12   1    2  pbd  pbd  vdd  vdd
    MNBD   n 2    0.13 1  pbd  en   ybd  vss
    MPBOF  p 1    0.13 1  pbd  en   vdd  vdd
}
# rppd, w 0.5: name L(total) segments first net second net, and where an even number of
# segments puts both ends (top or bottom of the row); one segment puts the first net at the top
set res {
    RL    490  20 s      vss top
    RSM   15   2  sm     vss top
    RBD   185  10 ybd    vss top
    RBS1  9.5  1  gs1    vbn -
    RBS2  9.5  1  gs2    vbn -
    RBR1  9.5  1  gr1    vbn -
    RBR2  9.5  1  gr2    vbn -
    RLP   98   8  inp_sw vss bottom
    RLN   98   8  inn_sw vss bottom
}
# cap_cmim: name W L top-plate net bottom-plate net
set caps {
    CS1A 5.1  5.1  gs1   inp_sw
    CS1B 5.1  5.1  gs1   inp_sw
    CS2A 5.1  5.1  gs2   inn_sw
    CS2B 5.1  5.1  gs2   inn_sw
    CR1A 5.1  5.1  gr1   inp_sw
    CR1B 5.1  5.1  gr1   inn_sw
    CR2A 5.1  5.1  gr2   inp_sw
    CR2B 5.1  5.1  gr2   inn_sw
    CM   20   20   gm    vss
    C1   11   11   x     vss
    C2   5.1  5.1  x     vf
    CH   12.9 12.9 vhold vss
    CD   12.9 12.9 vdet  vss
    CK   2.5  2.5  vhold zb
    CKD  2.5  2.5  vdet  vss
    CVB  18   18   vbn   vss
    CBD  10   10   pbd   vdd
}

# ---------------------------------------------------------------- FLOOR PLAN
# Rows bottom to top: name, channel below, channel above, gate side (MOS gates into the channel on
# that side, sources and drains into the other), and its items left to right: a device name (its
# next finger; a resistor all its segments; a MIM), DUM (a shorted NMOS dummy of the quad's finger)
# or a gap in um.
# the OTA's input pair, 21 fingers a side: a half of A B B A groups, the other half its mirror with
# the sides exchanged (centroids 1/21 of a finger apart)
set half [concat [lrepeat 5 MA1 MA2 MA2 MA1] MA1]
set pair $half
foreach f [lreverse $half] { lappend pair [expr {$f eq "MA1" ? "MA2" : "MA1"}] }
set quad {MS1 MS2 MR1 MR2 MR2 MR1 MS2 MS1 MS1 MS2 MR1 MR2 MR2 MR1 MS2 MS1}
set rows [list \
    input  cIn cG  up   {RLP 2 RBS1 RBR1 CS1A CS2A CR1A CR2A CR2B CR1B CS2B CS1B RBR2 RBS2 2 RLN} \
    quad   cG  cQ  down [concat 24.6 DUM DUM $quad DUM DUM] \
    casc   cC0 cC1 up   [concat MOFVGCS MBS [lrepeat 8 MCS] [lrepeat 8 MCR] MBR MOFVGCR] \
    res    {}  cR  up   {RL 2 RSM 2 RBD} \
    mirror cM0 cM1 down [concat MBSL MP1C MP1C MP1C MP1C MP2C MP2C MP2C MP2C MP1 MP2 MP2 MP1 \
                            MP1 MP2 MP2 MP1 MP2C MP2C MP2C MP2C MP1C MP1C MP1C MP1C MBRL \
                            3 MPBC MPB MPB MPB MPBC 3 MOFDS] \
    ota    cO0 cO1 down [concat IZ1N IZ2N IZ3N IZ4N MM MSW MSWD MRS MRSD MOFVF MOFTL MAN1 MAN2 \
                            3 MSWP MSWPD 3 MRSP MRSPD 3 IZ1P IZ2P IZ3P IZ4P [lrepeat 8 MAT] \
                            3 $pair 3 [lrepeat 7 MAT]] \
    caps   cO1 cT  down {CM 2 C1 2 C2 2 CVB 2 CBD} \
    switch cH  cV  down {10.78 MHPD MHP 3 MHD MH MDD MDDD 3 MDDP MDDPD} \
    hold   cV  cK  down {CK 2 CH 2 CD 2 CKD} \
    logicn cL0 cL1 up   {IENN IH1N IH2N} \
    bias   cB0 cB1 up   {MNEN MNVB MNVB MNCP MOFVBN MNBD 3 MPD MPD MPD MPD MPVB MPVB MPCP MOFVCP MPOF \
                         MPBD MPBD MPBOF} \
    logicp cP0 cP1 down {IENP IH1P IH2P} \
]
# rows whose fingers carry no Metal2 along their source and drain columns: the hold and readout
# switches, whose columns otherwise couple vf to vhold by 3.9 fF (1.7 fF with Metal1 alone), the
# OTA row (reset switch, input pair: vf to x and tl) and the mirror (s)
set endvia {switch ota mirror}
# tracks of each channel, bottom to top: a net missing here is added on top; NET#k is a shield
# track of NET; A|B puts A and B on one track, each over its own span
array set cnets {
    cIn {inp_sw inn_sw vbn}
    cG  {vss gs1 gr1 gs2 gr2}
    cQ  {vss ys vss#1 yr}
    cC0 {vss ys yr vgcs vgcr ds s}
    cC1 {enb ys yr vgcs vgcr}
    cR  {sm vss s}
    cM0 {pb vcp ds en}
    cM1 {vgcs vgcr dp1 dp2 dpb vdd ds vss#1 s}
    cO0 {vss#4 gm zb~ vdd#4 zb vss#6 zz vdd#6 zzb enb vss#1 na vdd#1 s vss#2 x zz~ vdd#2 pb}
    cO1 {vss gm vdd sm vss#1 x vdd#1 vf vss#2 tl vdd#2 na vss#3 s vdd#3 vbn pbd vss#4 zb vdd#4 nz zz vss#5 zzb vdd#5}
    cT  {vss vf}
    cH  {vss hh hb vdd}
    cV  {vf vss vdd vhold|vdet}
    cK  {vss zb}
}
# tracks of one length across the channel, so the four gates see the same wiring
array set equal {
    cG {gs1 gr1 gs2 gr2}
}
# the gate channel's tracks 1.5 um apart and unshielded: a shielded track costs 0.4 fF/um to
# vss, 23 fF a gate over the cap row, which took a third of the reading (attenuation squared);
# the OTA row's channels 0.8 um, so the minimum-size zero logic drives less wire; the inputs'
# channel 1.5 um, since each fF on inp_sw or inn_sw moves the injection ratio by about 0.0025
array set cpitch {
    cG 1.5
    cIn 3.0
    cO0 0.8
    cO1 0.8
}
# trims (um of track, x of its joint) beside the memory gate gm and the SC stage's input x, set from the
# extraction: the dummies MSWD and MRSD, under 0.5 um, carry a Metal1 bridge over their gate (M1.d)
array set trim {
    cO0,zz~ {1.98 -1.5}
    cO0,zb~ {4.95 -1.0}
}
# Metal4 trunks left of the rows, left to right; the sensitive nodes between quiet ones, the
# switch drives nearest the rows (their tracks shortest: every fF slows the minimum-size logic
# and skews zz against zzb, which the memory's and the SC stage's dummies rely on)
set trunkorder {hold en enb hh hb vcp dp1 dp2 dpb pb pbd ybd vbn vgcs vgcr na tl vdd s vss gm vdd ds vss x
                vdd vf vss sm vdd ys vss yr vdd zero vss zb vdd zz vss zzb}
set trunkpitch 1.0

# ---------------------------------------------------------------- geometry (um)
set tp 0.5     ;# track pitch: 0.2 um Metal3, 0.3 um space
set gap 1.5    ;# from a channel's outer track to a device
set cgap 1.0   ;# between a row's channels and the next
set dgap 0.6   ;# between neighbouring device cells
set rgap 1.5   ;# between resistor segments (EXTBlock, pSD)
set wgap 3.0   ;# between MOS groups of different bulk (n-well to n-well or to substrate tie)
set rw 0.5     ;# rppd width

# ---------------------------------------------------------------- helpers
# All coordinates in um, on Magic's 5 nm grid.
proc r5 {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc bx {x1 y1 x2 y2} { box values [r5 $x1]um [r5 $y1]um [r5 $x2]um [r5 $y2]um }
proc pt {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
proc kitvia {n} { units internal; sg13g2::via${n}_draw; units microns }
proc via1_at {x y} {
    pt metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    bx [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]; kitvia 1
}
proc via2_at {x y} { bx [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]; kitvia 2 }
proc via3_at {x y} { bx [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]; kitvia 3 }
proc via4_at {x y} { bx [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]; kitvia 4 }

# a device cell's FIXED_BBOX (else its drawn extent) and port labels, from its .mag (um, cell origin)
proc magread {file} {
    set f [open $file]
    set txt [read $f]
    close $f
    set sc 0.01
    set labs [dict create]
    set fb {}
    set layer ""
    set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
    foreach line [split $txt \n] {
        regexp {^<< (\S+) >>} $line -> layer
        if {$layer ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a1 b1 a2 b2]} {
            set bx1 [expr {min($bx1, $a1)}]; set by1 [expr {min($by1, $b1)}]
            set bx2 [expr {max($bx2, $a2)}]; set by2 [expr {max($by2, $b2)}]
        }
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set sc [expr {0.01 * $a / double($b)}] }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)} $line -> x1 y1 x2 y2 nm]} {
            dict set labs $nm [list [expr {($x1 + $x2) / 2.0 * $sc}] [expr {($y1 + $y2) / 2.0 * $sc}]]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a1 b1 a2 b2]} {
            set fb [list [expr {$a1 * $sc}] [expr {$b1 * $sc}] [expr {$a2 * $sc}] [expr {$b2 * $sc}]]
        }
    }
    if {$fb eq {}} {
        if {$bx1 > $bx2} { error "nothing drawn in $file" }
        set fb [list [expr {$bx1 * $sc}] [expr {$by1 * $sc}] [expr {$bx2 * $sc}] [expr {$by2 * $sc}]]
    }
    return [list $fb $labs]
}

# ---------------------------------------------------------------- device types
# MOS fingers in the kit's guard ring, poly contacts at both gate ends, no Via1 on the gate; the gate
# leaves on Metal1 through the ring's bare side (gate up: top, gtc 0; gate down: bottom, gbc 0),
# sources and drains on Metal2 over its contacted side (see doc/failures.md, bias layout 8).
array set dtype {}
array set dev {}
proc fmt {v} { return [string trimright [string trimright [format %.4f $v] 0] .] }
foreach {name t w l nf d g s b} $mos {
    set wf [fmt [expr {double($w) / $nf}]]
    foreach side {up down} {
        foreach ev {0 1} {
            set key $t[string map {. p} $wf]l[string map {. p} $l]$side$ev
            set gen [expr {$t eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
            set gt [expr {$side eq "up" ? 0 : 1}]
            # fingers under 1 um keep the kit's vias: their columns are too short for one at the end
            set vc [expr {$ev && $wf >= 1.0 ? 0 : 100}]
            set dtype($key) [list $gen [list w $wf l $l nf 1 m 1 guard 1 topc 1 botc 1 viagate 0 \
                full_metal 0 gtc $gt gbc [expr {1 - $gt}] viasrc $vc viadrn $vc doports 1]]
            set mkey($name,$side$ev) $key
        }
    }
    set dev($name) [list mos $t $nf $d $g $s $b]
}
foreach {name l nseg a b ends} $res {
    set sl [fmt [expr {double($l) / $nseg}]]
    set key r[string map {. p} $sl]
    set dtype($key) [list sg13g2::rppd [list w $rw l $sl m 1 nx 1 bar 0 guard 0 doports 1]]
    set dev($name) [list res $key $nseg $a $b $ends]
}
foreach {name w l top bot} $caps {
    set key c[string map {. p} $w]x[string map {. p} $l]
    set dtype($key) [list sg13g2::cap_cmim [list w $w l $l doports 1]]
    set dev($name) [list cap $key $top $bot]
}
# the quad's shorted dummy: a finger of the pair's size
set dev(DUM) [list mos n 1 vss vss vss vss]
foreach k {up0 up1 down0 down1} { set mkey(DUM,$k) $mkey(MS1,$k) }

# one of each type in a scratch cell, for its size and terminals
load botla_det_devs
set i 0
foreach t [lsort [array names dtype]] {
    lassign $dtype($t) gen par
    box values [expr {$i * 40}]um 0um [expr {$i * 40}]um 0um
    magic::gencell $gen probe_$t {*}$par
    set tdef($t) [instance list celldef probe_$t]
    incr i
}
writeall force
foreach t [array names dtype] { lassign [magread $tdef($t).mag] tfb($t) tlab($t) }
proc tw {t} { global tfb; lassign $tfb($t) x1 y1 x2 y2; return [expr {$x2 - $x1}] }
proc th {t} { global tfb; lassign $tfb($t) x1 y1 x2 y2; return [expr {$y2 - $y1}] }

# ---------------------------------------------------------------- rows: expand the items
# per row a list of cells {kind inst type nets...}; fingers numbered per device
array set fingers {}
set rowcells {}
foreach {rname cb ca side items} $rows {
    set cells {}
    foreach it $items {
        if {[string is double -strict $it]} { lappend cells [list gap $it]; continue }
        lassign $dev($it) kind
        switch $kind {
            mos {
                lassign $dev($it) - t nf d g s b
                set k [incr fingers($it)]
                if {$it ne "DUM" && $k > $nf} { error "$it: more fingers placed than its nf $nf" }
                set ev [expr {[lsearch -exact $endvia $rname] >= 0}]
                lappend cells [list mos ${it}_$k $mkey($it,$side$ev) $t $d $g $s $b]
            }
            res {
                lassign $dev($it) - key nseg a b ends
                lappend cells [list res $it $key $nseg $a $b $ends]
            }
            cap {
                lassign $dev($it) - key top bot
                lappend cells [list cap $it $key $top $bot]
            }
        }
    }
    lappend rowcells $rname $cb $ca $side $cells
}
foreach {name t w l nf d g s b} $mos {
    if {![info exists fingers($name)] || $fingers($name) != $nf} { error "$name: not every finger placed" }
}

# the nets each channel must carry; the lists above set their order, and a net missing there is
# added on top
array set need {}
proc needs {c args} {
    global need
    foreach n $args { if {![info exists need($c)] || [lsearch -exact $need($c) $n] < 0} { lappend need($c) $n } }
}
foreach {rname cb ca side cells} $rowcells {
    set sdc [expr {$side eq "up" ? $cb : $ca}]
    set gc  [expr {$side eq "up" ? $ca : $cb}]
    foreach c $cells {
        switch [lindex $c 0] {
            mos { lassign $c - inst t mt d g s b; needs $sdc $d $s $b; needs $gc $g }
            res {
                lassign $c - name t nseg a b ends
                if {$nseg == 1} { needs $ca $a; needs $cb $b } elseif {$ends eq "top"} { needs $ca $a $b } else { needs $cb $a $b }
            }
            cap {
                lassign $c - name t top bot
                if {$side eq "up"} { needs $ca $top; needs $cb $bot } else { needs $cb $top; needs $ca $bot }
            }
        }
    }
}
# a track entry's nets: NET#k is NET, A|B is A and B
proc entnets {e} { return [split [regsub {#\d+$} $e ""] |] }
proc special {e} { return [expr {[string match *#* $e] || [string match *~ $e]}] }
foreach c [array names need] {
    if {![info exists cnets($c)]} { set cnets($c) {} }
    set l {}
    set have {}
    foreach e $cnets($c) {
        set keep 0
        foreach n [entnets $e] { if {[lsearch -exact $need($c) $n] >= 0} { set keep 1 } }
        if {[special $e]} { set keep 1 }
        if {$keep} { lappend l $e; lappend have {*}[entnets $e] } else { puts "botla_det: $c/$e unused" }
    }
    foreach n $need($c) { if {[lsearch -exact $have $n] < 0} { lappend l $n; puts "botla_det: $c/$n added" } }
    set cnets($c) $l
}
# every channel's nets, for the trunks
proc channets {c} {
    global cnets
    set l {}
    foreach e $cnets($c) {
        if {[string match *~ $e]} continue
        foreach n [entnets $e] { if {[lsearch -exact $l $n] < 0} { lappend l $n } }
    }
    return $l
}

# ---------------------------------------------------------------- vertical stack
# row band height: the tallest cell, plus the MIM top-plate island below a cap
proc cellh {c} {
    lassign $c kind inst t
    switch $kind {
        mos { return [th $t] }
        res { return [th $t] }
        cap { return [expr {[th $t] + 3.0}] }
        default { return 0 }
    }
}
set y 0.0
array set ty {}
set placed_ch {}
proc place_chan {c} {
    global y cnets tp ty placed_ch cgap cpitch
    if {[lsearch -exact $placed_ch $c] >= 0} { return 0 }
    set p [expr {[info exists cpitch($c)] ? $cpitch($c) : $tp}]
    foreach e $cnets($c) {
        set ty($c,$e) [r5 $y]
        foreach n [entnets $e] { if {![special $e]} { set ty($c,$n) [r5 $y] } }
        set y [expr {$y + $p}]
    }
    set y [expr {$y - $p}]
    lappend placed_ch $c
    return 1
}
foreach {rname cb ca side cells} $rowcells {
    if {$cb ne ""} {
        if {[place_chan $cb]} { set y [expr {$y + $gap}] } else { set y [expr {$y + $gap}] }
    }
    set h 0
    foreach c $cells { set h [expr {max($h, [cellh $c])}] }
    set rowy1($rname) $y
    set rowy2($rname) [expr {$y + $h}]
    puts "botla_det: row $rname y [r5 $y] to [r5 [expr {$y + $h}]]"
    set y [expr {$y + $h + $gap}]
    place_chan $ca
    set y [expr {$y + $tp + $cgap}]
}
foreach c [array names cnets] {
    if {[lsearch -exact $placed_ch $c] < 0} { error "channel $c is in no row" }
}

# ---------------------------------------------------------------- place and wire
load botla_det
proc put {inst t x y} {
    global dtype tfb tlab term
    lassign $dtype($t) gen par
    box values [r5 $x]um [r5 $y]um [r5 $x]um [r5 $y]um
    magic::gencell $gen $inst {*}$par
    lassign $tfb($t) fx1 fy1 fx2 fy2
    set ox [expr {$x - $fx1}]
    set oy [expr {$y - $fy1}]
    dict for {nm xy} $tlab($t) {
        lassign $xy lx ly
        set term($inst,$nm) [list [expr {$ox + $lx}] [expr {$oy + $ly}]]
    }
    return [list $x $y [expr {$x + $fx2 - $fx1}] [expr {$y + $fy2 - $fy1}]]
}

set stubs {}   ;# {layer net x y1 y2}, checked for clashes below
set taps {}    ;# {chan net x}: a track must reach x
proc stub {net x y c {layer metal2}} {
    global ty stubs taps
    if {![info exists ty($c,$net)]} { error "no track for $net in channel $c" }
    set yt $ty($c,$net)
    if {$yt < $y} {
        set ylo [expr {$yt - 0.145}]; set yhi $y
    } else {
        set ylo $y; set yhi [expr {$yt + 0.145}]
    }
    pt $layer [expr {$x - 0.1}] $ylo [expr {$x + 0.1}] $yhi
    if {$layer eq "metal2"} { via2_at $x $yt } else { via3_at $x $yt }
    lappend stubs [list $layer $net $x $ylo $yhi]
    lappend taps [list $c $net $x]
}
proc tstub {inst T net c} {
    global term
    lassign $term($inst,$T) x y
    stub $net $x $y $c
}
# a gate: Metal1 from its poly contact across the ring's bare side to a Via1 0.5 um outside it
proc gate {inst t net c side} {
    global term bb dtype
    lassign $term($inst,G) gx gy
    lassign $bb($inst) x1 y1 x2 y2
    set go [expr {$y1 + $y2 - $gy}]
    if {$gy < $go} { lassign [list $go $gy] gy go }
    if {$side eq "up"} {
        set yv [expr {$y2 + 0.5}]
    } else {
        lassign [list $go $gy] gy go
        set yv [expr {$y1 - 0.5}]
    }
    # the unwired poly contact's Metal1 widened to 0.45 x 0.21 um (M1.d); under 0.5 um of width
    # the source and drain Metal1 comes within 0.16 um of that, so there 0.6 x 0.16 um (M1.b)
    if {[dict get [lindex $dtype($t) 1] w] < 0.5} {
        pt metal1 [expr {$gx - 0.3}] [expr {$go - 0.08}] [expr {$gx + 0.3}] [expr {$go + 0.08}]
    } else {
        pt metal1 [expr {$gx - 0.225}] [expr {$go - 0.105}] [expr {$gx + 0.225}] [expr {$go + 0.105}]
    }
    pt metal1 [expr {$gx - 0.1}] [expr {min($gy, $yv)}] [expr {$gx + 0.1}] [expr {max($gy, $yv)}]
    via1_at $gx $yv
    stub $net $gx $yv $c
}

set x0 0.0
set xmax 0.0
array set bb {}
set groups {}   ;# {row side type bulk x1 x2 ylo yhi sdchan}
foreach {rname cb ca side cells} $rowcells {
    set x $x0
    set gstart ""; set gkey ""
    set y1 $rowy1($rname); set y2 $rowy2($rname)
    set sdc [expr {$side eq "up" ? $cb : $ca}]
    set gc  [expr {$side eq "up" ? $ca : $cb}]
    set prev ""
    foreach c $cells {
        set kind [lindex $c 0]
        if {$kind eq "gap"} {
            set x [expr {$x + [lindex $c 1] - $dgap}]
            set prev gap
            continue
        }
        if {$kind eq "mos"} {
            lassign $c - inst t mt d g s b
            set k [list $mt $b]
            if {$gkey ne "" && $k ne $gkey} {
                lappend groups [list $rname $side {*}$gkey $gstart $gend $sdc]
                set gkey ""
                if {$prev ne "gap"} { set x [expr {$x + $wgap - $dgap}] }
            }
            if {$gkey eq ""} { set gkey $k; set gstart $x }
            if {$side eq "up"} { set yc $y1 } else { set yc [expr {$y2 - [th $t]}] }
            set bb($inst) [put $inst $t $x $yc]
            if {[dict get [lindex $dtype($t) 1] viadrn] == 0} {
                # no Via1 or Metal2 along the columns: one Via1 at the column's end nearest the
                # channel, and the stub from there
                set dy [expr {[dict get [lindex $dtype($t) 1] w] / 2.0 - 0.22}]
                if {$side eq "up"} { set dy [expr {-$dy}] }
                foreach T {D S} n [list $d $s] {
                    lassign $term($inst,$T) xt yt
                    via1_at $xt [expr {$yt + $dy}]
                    stub $n $xt [expr {$yt + $dy}] $sdc
                }
            } else {
                tstub $inst D $d $sdc
                tstub $inst S $s $sdc
            }
            # under 0.5 um the kit's source and drain Metal1 pads are 0.06 um2 (M1.d); the narrow
            # fingers here are dummies with both on one net, so one Metal1 bridge joins them
            if {[dict get [lindex $dtype($t) 1] w] < 0.5} {
                if {$d ne $s} { error "$inst: a finger under 0.5 um with two nets" }
                lassign $term($inst,D) xd yd
                lassign $term($inst,S) xs2 ys2
                pt metal1 [expr {min($xd, $xs2) - 0.15}] [expr {$yd - 0.105}] [expr {max($xd, $xs2) + 0.15}] [expr {$yd + 0.105}]
            }
            gate $inst $t $g $gc $side
            set gend [lindex $bb($inst) 2]
            set x [expr {$gend + $dgap}]
            set prev mos
            continue
        }
        if {$gkey ne ""} {
            lappend groups [list $rname $side {*}$gkey $gstart $gend $sdc]
            set gkey ""
            set x [expr {$x + $wgap - $dgap}]
        }
        if {$kind eq "res"} {
            # segments side by side, tops aligned; joined alternately at the bottom and the top
            lassign $c - name t nseg a b ends
            set yt [expr {$y2 - [th $t]}]
            for {set k 1} {$k <= $nseg} {incr k} {
                set bb(${name}_$k) [put ${name}_$k $t $x $yt]
                set x [expr {[lindex $bb(${name}_$k) 2] + $rgap}]
            }
            set far [expr {$ends eq "bottom" ? "R1" : "R2"}]
            set near [expr {$ends eq "bottom" ? "R2" : "R1"}]
            for {set k 1} {$k < $nseg} {incr k} {
                set T [expr {$k % 2 ? $far : $near}]
                lassign $term(${name}_$k,$T) xa ya
                lassign $term(${name}_[expr {$k + 1}],$T) xb yb
                pt metal2 [expr {$xa - 0.18}] [expr {$ya - 0.18}] [expr {$xb + 0.18}] [expr {$ya + 0.18}]
            }
            if {$nseg == 1} {
                tstub ${name}_1 R1 $a $ca
                tstub ${name}_1 R2 $b $cb
            } else {
                if {$nseg % 2} { error "$name: an odd number of segments over one" }
                set ce [expr {$ends eq "bottom" ? $cb : $ca}]
                tstub ${name}_1 $near $a $ce
                tstub ${name}_$nseg $near $b $ce
            }
            set prev res
            continue
        }
        if {$kind eq "cap"} {
            # bottom plate (Metal5) by Via4 in its top rim, Metal4 up; top plate by a TopMetal1
            # strap down past the cap to TopVia1 on a Metal5 island, Via4, Metal4 down
            # side down: top plate into the channel below, bottom plate into the one above; side
            # up the other way round
            lassign $c - name t top bot
            if {$side eq "up"} {
                set ycap $y1; set dir 1.0; set ct $ca; set cbot $cb
            } else {
                set ycap [expr {$y1 + 3.0}]; set dir -1.0; set ct $cb; set cbot $ca
            }
            set bb($name) [put $name $t $x $ycap]
            lassign $bb($name) kx1 ky1 kx2 ky2
            set kxc [expr {($kx1 + $kx2) / 2.0}]
            set kyc [expr {($ky1 + $ky2) / 2.0}]
            set hk [expr {($ky2 - $ky1) / 2.0}]
            set xb [expr {$kxc + 0.6}]
            set yb [expr {$kyc - $dir * ($hk - 0.3)}]
            via4_at $xb $yb
            stub $bot $xb $yb $cbot metal4
            # the strap no wider than the top-plate contact (TM1.a, TM1.b at a small MIM)
            set xt $kxc
            set hw [expr {min(1.0, ($kx2 - $kx1 - 1.6) / 2.0)}]
            set yi [expr {$kyc + $dir * ($hk + 1.6)}]
            set ye [expr {$kyc + $dir * ($hk - 1.5)}]
            pt metal6 [expr {$xt - $hw}] [expr {min($yi - 1.0, $ye)}] [expr {$xt + $hw}] [expr {max($yi + 1.0, $ye)}]
            bx [expr {$xt - 0.31}] [expr {$yi - 0.31}] [expr {$xt + 0.31}] [expr {$yi + 0.31}]
            kitvia 5
            via4_at $xt $yi
            stub $top $xt $yi $ct metal4
            set x [expr {$kx2 + $dgap}]
            set prev cap
            continue
        }
    }
    if {$gkey ne ""} { lappend groups [list $rname $side {*}$gkey $gstart $gend $sdc] }
    set xmax [expr {max($xmax, $x)}]
}

# ---------------------------------------------------------------- ring rails and wells
# One Metal1 strip along the aligned rails of each group (bottom rails for gates up, top for
# gates down), tied to the group's bulk net by a Via1 0.8 um left of it and a stub; PMOS groups
# get one n-well over their fingers.
foreach gr $groups {
    lassign $gr rname side mt bulk gx1 gx2 sdc
    if {$side eq "up"} { set yr $rowy1($rname) } else { set yr $rowy2($rname) }
    set xs [expr {$gx1 - 0.8}]
    pt metal1 [expr {$xs - 0.15}] [expr {$yr - 0.08}] $gx2 [expr {$yr + 0.08}]
    via1_at $xs $yr
    stub $bulk $xs $yr $sdc
    if {$mt eq "p"} {
        set ylo 1e9; set yhi -1e9
        foreach {n b} [array get bb] {
            lassign $b a1 b1 a2 b2
            if {$a1 >= $gx1 - 0.01 && $a2 <= $gx2 + 0.01 && $b1 >= $rowy1($rname) - 0.01 && $b2 <= $rowy2($rname) + 0.01} {
                set ylo [expr {min($ylo, $b1)}]; set yhi [expr {max($yhi, $b2)}]
            }
        }
        pt nwell [expr {$gx1 - 0.46}] [expr {$ylo - 0.46}] [expr {$gx2 + 0.46}] [expr {$yhi + 0.46}]
    }
}

# ---------------------------------------------------------------- trunks and tracks
# a net on more than one channel gets a trunk; vss and vdd get one wherever the order names them
set chans [array names cnets]
proc nchan {net} {
    global chans
    set cnt 0
    foreach c $chans { if {[lsearch -exact [channets $c] $net] >= 0} { incr cnt } }
    return $cnt
}
set trunks {}
set k 0
foreach net $trunkorder {
    if {[nchan $net] > 1} {
        lappend trunks [list $net [expr {$x0 - 2.0 - ([llength $trunkorder] - $k) * $trunkpitch}]]
    }
    incr k
}
proc trunkxs {net} {
    global trunks
    set l {}
    foreach t $trunks { if {[lindex $t 0] eq $net} { lappend l [lindex $t 1] } }
    return $l
}
foreach c $chans {
    # the span of each entry: its taps, its trunks; the equal group's common span
    set span [dict create]
    foreach e $cnets($c) {
        if {[string match *~ $e]} continue
        set xsn {}
        if {[string match *#* $e]} {
            set n [entnets $e]
            set xsn [trunkxs $n]
            if {![llength $xsn]} { error "shield $c/$e has no trunk" }
            foreach tap $taps { lassign $tap tc tn tx; if {$tc eq $c} { lappend xsn $tx } }
        } else {
            foreach n [entnets $e] {
                set xn {}
                foreach tap $taps { lassign $tap tc tn tx; if {$tc eq $c && $tn eq $n} { lappend xn $tx } }
                lappend xn {*}[trunkxs $n]
                if {[nchan $n] > 1 && ![llength [trunkxs $n]]} { error "$n is on several channels and has no trunk" }
                if {![llength $xn]} { error "track $c/$n has no terminal" }
                dict set span $n $xn
            }
            continue
        }
        dict set span $e $xsn
    }
    if {[info exists equal($c)]} {
        set lo 1e9; set hi -1e9
        foreach n $equal($c) {
            if {[string match *#* $n]} continue
            foreach tap $taps { lassign $tap tc tn tx; if {$tc eq $c && $tn eq $n} { set lo [expr {min($lo, $tx)}]; set hi [expr {max($hi, $tx)}] } }
        }
        foreach n $equal($c) { dict set span $n [concat [dict get $span $n] $lo $hi] }
    }
    foreach e $cnets($c) {
        if {[string match *~ $e]} continue
        set yt $ty($c,$e)
        set ns [expr {[string match *#* $e] ? [list $e] : [entnets $e]}]
        set prevhi -1e9
        foreach n $ns {
            set xsn [dict get $span $n]
            set net [lindex [entnets $n] 0]
            foreach xt [trunkxs $net] {
                via3_at $xt $yt
                lappend trunkpts($net,$xt) $yt
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xsn] - 0.145}]
            set x2 [expr {[tcl::mathfunc::max {*}$xsn] + 0.145}]
            if {$x2 - $x1 < 2.0} { set x2 [expr {$x1 + 2.0}] }
            if {$x1 < $prevhi + 0.3} { error "$c: the nets of $e overlap" }
            set prevhi $x2
            set tx1($c,$n) $x1; set tx2($c,$n) $x2
            pt metal3 $x1 [expr {$yt - 0.1}] $x2 [expr {$yt + 0.1}]
        }
    }
}
foreach t $trunks {
    lassign $t net xt
    if {![info exists trunkpts($net,$xt)]} continue
    set ylo [expr {[tcl::mathfunc::min {*}$trunkpts($net,$xt)] - 0.145}]
    set yhi [expr {[tcl::mathfunc::max {*}$trunkpts($net,$xt)] + 0.145}]
    pt metal4 [expr {$xt - 0.1}] $ylo [expr {$xt + 0.1}] $yhi
}

# trims: a short track of NET beside a held node's track, joined to NET's own track by a Metal2
# stub at its right end, so the wiring's coupling from the switch drives that rise equals that
# from those that fall (the schematic's dummies balance only the devices' own charge)
foreach {key val} [array get trim] {
    lassign [split $key ,] c e
    lassign $val len xr
    if {$len <= 0} continue
    set net [string trimright $e ~]
    set yt $ty($c,$e)
    # at least 0.8 um long (M3.d), the part right of the joint away from the held node's track
    pt metal3 [expr {$xr - $len}] [expr {$yt - 0.1}] [expr {max($xr + 0.145, $xr - $len + 0.8)}] [expr {$yt + 0.1}]
    via2_at $xr $yt
    stub $net $xr $yt $c
}

# no two stubs of different nets on one layer closer than its space where they overlap in y
foreach a $stubs {
    foreach b $stubs {
        lassign $a la na xa ya1 ya2
        lassign $b lb nb xb yb1 yb2
        if {$na eq $nb || $la ne $lb} continue
        if {abs($xa - $xb) < 0.42 && $ya1 < $yb2 + 0.22 && $yb1 < $ya2 + 0.22} {
            error "$la stubs of $na and $nb clash at x = $xa, $xb"
        }
    }
}

# ---------------------------------------------------------------- ports, on Metal3 tracks
set pn 0
foreach {net c} {inp_sw cIn inn_sw cIn en cL1 zero cO0 hold cL1 vdet cV vhold cV ibdet cB0 vdd cV vss cV} {
    incr pn
    set lx [r5 [expr {($tx1($c,$net) + $tx2($c,$net)) / 2.0}]]
    set ly $ty($c,$net)
    box values ${lx}um ${ly}um ${lx}um ${ly}um
    label $net c metal3
    port make $pn
}
# inner nets keep their schematic names in the extraction
foreach {net c} {s cR ys cQ yr cQ gs1 cG gs2 cG gr1 cG gr2 cG vf cV x cO1 gm cO1 vbn cIn pb cB0 vcp cB0 tl cO1 ds cM1} {
    set lx [r5 [expr {($tx1($c,$net) + $tx2($c,$net)) / 2.0}]]
    set ly $ty($c,$net)
    box values ${lx}um ${ly}um ${lx}um ${ly}um
    label $net c metal3
}

puts "botla_det: the switch row's centre [r5 [expr {([lindex $bb(MH_1) 2] + [lindex $bb(MDD_1) 0]) / 2.0}]], the hold caps' [r5 [expr {([lindex $bb(CH) 2] + [lindex $bb(CD) 0]) / 2.0}]]"
select top cell
puts "botla_det: bounding box [box values] um"
writeall force
gds write botla_det.gds
puts "botla_det: wrote [file join $out botla_det.gds]"
quit -noprompt
