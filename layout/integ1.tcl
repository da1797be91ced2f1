# integ1 drawn in Magic, written to build/layout/integ1.gds from the project's root
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/integ1.tcl

source [file join [file dirname [info script]] lib.tcl]

file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag] integ1.gds
drc off
snap internal
load integ1

set n sky130_fd_pr__nfet_01v8
set nl sky130_fd_pr__nfet_01v8_lvt
set p sky130_fd_pr__pfet_01v8
set pl sky130_fd_pr__pfet_01v8_lvt

# ---- OTA1 (nets: drain gate source body) ----------------------------------------------------------------------

lay::mos mt $p 4 0.5 32 {tail vbp vdd vdd}
# input pair and its cascodes, ABBA
foreach {name side} {m1a a m2a b m2b b m1b a} {
    set in [expr {$side eq "a" ? {dn gp} : {dp gn}}]
    lay::mos $name $pl 20 0.5 12 [list [lindex $in 0] [lindex $in 1] tail tail]
}
foreach {name side} {mi1a a mi2a b mi2b b mi1b a} {
    lay::mos $name $pl 5 0.5 12 [expr {$side eq "a" ? {fn vss dn tail} : {fp vss dp tail}}]
}
# folding sinks: ABBA over BAAB
foreach {name side} {mn1a a mn2a b mn2b b mn1b a mn2c b mn1c a mn1d a mn2d b} {
    lay::mos $name $n 3.75 2 12 [expr {$side eq "a" ? {fn vbn vss vss} : {fp vbn vss vss}}]
}
lay::mos mc1 $n 3 0.5 8 {v1n vbnc fn vss}
lay::mos mc2 $n 3 0.5 8 {v1p vbnc fp vss}
lay::mos mpc1 $p 6 0.5 8 {v1n vbpc pn vdd}
lay::mos mpc2 $p 6 0.5 8 {v1p vbpc pp vdd}
# output sources, ABBA
foreach {name side} {mp1a a mp2a b mp2b b mp1b a} {
    lay::mos $name $p 6 0.5 4 [expr {$side eq "a" ? {pn cmc vdd vdd} : {pp cmc vdd vdd}}]
}
lay::cap cx1 17 17 {v1p vss}
lay::cap cx2 17 17 {v1n vss}

# ---- CMFB ------------------------------------------------------------------------------------------------------

lay::cap ccp 5.3 5.3 {cmc v1p}
lay::cap ccn 5.3 5.3 {cmc v1n}
lay::cap csp 7.6 7.6 {tp bp}
lay::cap csn 7.6 7.6 {tn bn}
set cmfbtg {}
foreach {name a b en enb} {s1 bp v1p ph1 ph1b  s2 tp cmc ph1 ph1b  s3 bn v1n ph1 ph1b  s4 tn cmc ph1 ph1b
                           s5 bp vcm ph2 ph2b  s6 tp vref ph2 ph2b  s7 bn vcm ph2 ph2b  s8 tn vref ph2 ph2b} {
    lay::mos cm${name}n $nl 0.42 0.15 1 [list $a $en $b vss]
    lay::mos cm${name}p $pl 0.84 0.35 1 [list $a $enb $b vdd]
    lappend cmfbtg cm${name}n cm${name}p
}

# ---- cal gating -----------------------------------------------------------------------------------------------

set gates {}
foreach {name a y} {ical cal calb  ig1 g1 g1b  ic1 c1 c1b} {
    lay::mos ${name}p $p 2 0.15 1 [list $y $a vdd vdd]
    lay::mos ${name}n $n 1 0.15 1 [list $y $a vss vss]
    lappend gates ${name}p ${name}n
}
foreach {name a b y} {ng1 ph1b cal g1  nc1 ph1b calb c1} {
    lay::mos ${name}pa $p 4 0.15 1 [list ${name}_m $a vdd vdd]
    lay::mos ${name}pb $p 4 0.15 1 [list $y $b ${name}_m vdd]
    lay::mos ${name}na $n 1 0.15 1 [list $y $a vss vss]
    lay::mos ${name}nb $n 1 0.15 1 [list $y $b vss vss]
    lappend gates ${name}pa ${name}pb ${name}na ${name}nb
}

# ---- switches -------------------------------------------------------------------------------------------------

set tgates {}
foreach {name a b en enb} {s4a_cal vcm l4a c1 c1b  s4a_dump vcm l4a ph2 ph2b  s4b_cal vcm l4b c1 c1b
                           s4b_dump vcm l4b ph2 ph2b  s5a_sig v1n l5a ph2 ph2b  s5a_cm vcm l5a ph1 ph1b
                           s5b_sig v1p l5b ph2 ph2b  s5b_cm vcm l5b ph1 ph1b  s6a_sig v2n l6a ph2 ph2b
                           s6a_cm vcm l6a ph1 ph1b  s6b_sig v2p l6b ph2 ph2b  s6b_cm vcm l6b ph1 ph1b} {
    lay::mos ${name}n $nl 4 0.35 2 [list $a $en $b vss]
    lay::mos ${name}p $pl 4.5 0.35 4 [list $a $enb $b vdd]
    lappend tgates ${name}n ${name}p
}
set nsws {}
foreach {name a b en} {s4a_rst r4a vcmi ph1e  s4a_sum r4a sump ph2e  s4b_rst r4b vcmi ph1e  s4b_sum r4b sumn ph2e
                       s5a_sum r5a sump ph2e  s5a_rst r5a vcmi ph1e  s5b_sum r5b sumn ph2e  s5b_rst r5b vcmi ph1e
                       s6a_sum r6a sump ph2e  s6a_rst r6a vcmi ph1e  s6b_sum r6b sumn ph2e  s6b_rst r6b vcmi ph1e} {
    lay::mos $name $nl 3 0.15 1 [list $a $en $b vss]
    lappend nsws $name
}

# bootstrapped input switches, ms and mi in an isolated p-well on b and mg2 in one on x
foreach {k vin vout} {a vinn l4a b vinp l4b} {
    lay::mos bs${k}_ms $n 2 0.15 1 [list $vin bs${k}_g $vout bs${k}_b]
    lay::mos bs${k}_mi $n 0.42 1.5 1 [list $vin bs${k}_g bs${k}_b bs${k}_b]
    lay::mos bs${k}_mb $n 1 0.15 1 [list bs${k}_b g1b vss vss]
    lay::mos bs${k}_mt $p 1 0.15 1 [list bs${k}_t bs${k}_g vdd bs${k}_t]
    lay::mos bs${k}_mp $p 1 0.15 1 [list bs${k}_g bs${k}_p bs${k}_t bs${k}_t]
    lay::mos bs${k}_mq $p 0.42 0.15 1 [list bs${k}_p bs${k}_g bs${k}_t bs${k}_t]
    lay::mos bs${k}_mr $nl 0.42 0.15 1 [list bs${k}_p g1 bs${k}_b vss]
    lay::mos bs${k}_mg2 $n 1 0.15 1 [list bs${k}_g vdd bs${k}_x bs${k}_x]
    lay::mos bs${k}_mg1 $n 1 0.15 1 [list bs${k}_x g1b vss vss]
    lay::cap bs${k}_cb 8.5 8.5 [list bs${k}_t bs${k}_b]
}

# ---- floorplan ------------------------------------------------------------------------------------------------

set rowitems {
    {cx1 cx2}
    {mn1a mn2a mn2b mn1b}
    {mn2c mn1c mn1d mn2d}
    {mc1 mi1a mi2a mi2b mi1b mc2}
    {m1a m2a m2b m1b}
    {mt mpc1 mp1a mp2a mp2b mp1b mpc2}
}
lappend rowitems $tgates [concat $nsws $cmfbtg {ccp ccn csp csn}] $gates
set boot {}
foreach k {a b} {
    lappend boot bs${k}_mt bs${k}_mp bs${k}_mq {gap 4.6} bs${k}_ms bs${k}_mi {gap 7.7} bs${k}_mg2 {gap 1.7} \
        bs${k}_mb bs${k}_mr bs${k}_mg1 bs${k}_cb {gap 2}
}
lappend rowitems $boot
set lastrow [expr {[llength $rowitems] - 1}]

# capacitor array: rows from the bottom, the C7 rows and their mirror images 180 degrees about the centre
set pattern {
    ababdebaba ababababab ababababab ababababab ababsdbaba ababababab
    bababababa ababetbaba bababababa bababababa bababababa ababedbaba
}
set c7 {{sump v1n} {sumn v1p}}
set nets [list $c7 {{r6a l6a} {r6b l6b}} $c7 {{r5a l5a} {r5b l5b}} $c7 {{r4a l4a} {r4b l4b}} \
              {{r4a l4a} {r4b l4b}} $c7 {{r5a l5a} {r5b l5b}} $c7 {{r6a l6a} {r6b l6b}} $c7]

# spines, one metal3 column for each net that leaves its channel
# Ports, the array's nets and the bottom row's nets climb on the left, in an order that keeps the two halves of a
# differential pair apart. The rest stay in the rows.
set ports {vinp vinn v1p v1n v2p v2n sump sumn gp gn cal vcm vcmi vbp vbpc vbnc vbn vref
           ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss}
set count [dict create]
for {set r 0} {$r <= $lastrow} {incr r} {
    lassign [lay::rownets [lindex $rowitems $r]] down up
    foreach net [lsort -unique $down] { dict incr count $net }
    foreach net [lsort -unique $up] { dict incr count $net }
}
foreach row $nets { foreach pair $row { foreach net $pair { dict set count $net 9 } } }
set spined {}
dict for {net k} $count { if {$k > 1 || $net in $ports} { lappend spined $net } }
foreach net $ports { if {$net ni $spined} { lappend spined $net } }
set leftnets {v1p vbn sump vss sumn vbnc v1n vref r4a vdd r4b vcmi r5a vbpc r5b vcm r6a vbp r6b cal
              l4a ph1 l4b ph1b l5a ph2 l5b ph2b l6a ph1e l6b ph2e v2p ph1eb v2n ph2eb gp vinp gn vinn}
set spinex [dict create]
set x 1.0
foreach net $leftnets { dict set spinex $net $x; set x [expr {$x + 1.0}] }
set left [expr {$x + 4.0}]

# array at the bottom, rows of devices above it
lassign [lay::caparray $left 0 $pattern $nets 6.728 vss] ax ay
set y [expr {$ay + 2.0}]
set minimum [dict create $lastrow 6.5]
for {set r 0} {$r <= $lastrow + 1} {incr r} {
    set up {}; set down {}
    if {$r > 0} { set up [lindex [lay::rownets [lindex $rowitems [expr {$r - 1}]]] 1] }
    if {$r <= $lastrow} { set down [lindex [lay::rownets [lindex $rowitems $r]] 0] }
    set top [lay::channel $r $up $down $y]
    if {[dict exists $minimum $r]} { set top [expr {max($top, $y + [dict get $minimum $r])}] }
    set y [expr {$top + 0.6}]
    if {$r == $lastrow} { set y [expr {$y + 1.8}] }
    if {$r <= $lastrow} {
        lassign [lay::row $r $left $y [lindex $rowitems $r]] xr yr
        set y [expr {$yr + 0.6}]
        if {$r == $lastrow} { set y [expr {$y + 1.8}] }
    }
}
foreach r $lay::rows { foreach name [lindex $r 3] { lay::draw $name } }
foreach k {a b} {
    lay::dnwell $lastrow [list bs${k}_ms bs${k}_mi] vdd
    lay::dnwell $lastrow [list bs${k}_mg2] vdd
}

# local spines, the widest nets first
set extent [lay::net_extent]
set forbidden {}
foreach name [array names lay::dev] {
    set d $lay::dev($name)
    if {[dict get $d kind] ne "cap"} continue
    set cx [dict get $d cx]; set cy [dict get $d cy]
    lappend forbidden [list [expr {$cx - [dict get $d width] / 2.0 - 1.6}] [expr {$cy + [dict get $d bottom] - 1.6}] \
        [expr {$cx + [dict get $d width] / 2.0 + 1.6}] [expr {$cy + [dict get $d bottom] + [dict get $d height] + 1.6}]]
}
set placed {}
set locals {}
foreach net $spined { if {$net ni $leftnets} { lappend locals $net } }
set locals [lsort -command {apply {{a b} {
    upvar extent extent
    set da [dict get $extent $a y]; set db [dict get $extent $b y]
    expr {([tcl::mathfunc::max {*}$db] - [tcl::mathfunc::min {*}$db]) > ([tcl::mathfunc::max {*}$da] - [tcl::mathfunc::min {*}$da]) ? 1 : -1}
}}} $locals]
foreach net $locals {
    set p [lay::local_spine $net $extent $placed $forbidden [expr {$left + 1.0}] [expr {$left + 120.0}]]
    lappend placed $p
    dict set spinex $net [lindex $p 0]
}
for {set r 0} {$r <= $lastrow + 1} {incr r} { lay::wire_channel $r $spined $spinex }
lay::wire_array $spinex
foreach net {ph1eb ph2eb} { lappend lay::spine($net) [expr {$ay + 1.0}] [expr {$ay + 2.0}] }
lay::draw_spines $spinex
foreach net $ports { lay::portlabel $net $spinex }

select top cell
save integ1
writeall force
gds write integ1.gds
quit -noprompt
