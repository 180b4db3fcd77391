# Sublume output stage layout

units internal
snap internal
tech unlock *
drc off
load sublume_output -silent

# Convert um to Magic's 5 nm internal units
proc um {x} {expr {round($x * 200.0)}}

# Paint one rectangle, corners in um
proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Paint a via over its two metals
proc via {cut x0 y0 x1 y1} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $cut]
    foreach metal $metals {
        rect $metal [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    }
    rect $cut $x0 $y0 $x1 $y1
}

# Current rule: every strap and trunk has at least 1 um of metal per mA it carries at codes 15,
# which is far below the kit's electromigration limit. The OUT, dummy and standing source paths
# carry up to 6 mA, and the vdda trunk feeds the whole stage (15.3 mA).

# Place the met3 trunks (net, centre and width in um)
set trunks {
    sl_mid {-78 6} sd_mid {78 6} out {-40 8} dummy {40 8}
    push_d {-48 2} push_db {48 2} pull_d {-52 2} pull_db {52 2}
    vdda {-114 16} vss {111 10} push_src {-150 4} pull_src {148 4}
    push_mid {0 4} pull_mid {0 4} vpn {0 2} vb_mod {20 2} vcasp {-20 2} load_well {10 2}
}

# Set the half width of the rings, to the centre of their taps
set ring 68
set straps {}

# Generate a kit device, remove its template instance, and return its cell for getcell
proc generate {device name w l args} {
    set before [cellname list children sublume_output]
    box values 0 0 0 0
    magic::gencell sky130::$device $name w $w l $l {*}$args
    foreach cell [cellname list children sublume_output] {
        if {[lsearch $before $cell] < 0} {set made $cell}
    }
    select cell $name
    delete
    return $made
}

# Generate each unit type once
proc unit {name device w l} {
    set made [generate $device $name $w $l nf 2 guard 0 topc 1 botc 0]
    if {[string match *pfet* $device]} {set shift 0.18; set pad {0.205 0.435}} \
        else {set shift 0.155; set pad {0.16 0.39}}
    set top [expr {$w / 2.0 - $shift}]
    return [dict create cell $made l $l top $top bottom [expr {$top - $w}] \
        padlo [expr {$top + [lindex $pad 0]}] padhi [expr {$top + [lindex $pad 1]}] \
        column [expr {$l + 0.29}] pitch [expr {2 * $l + 0.58 + 0.29 + 0.6}]]
}

set source80 [unit source80 sky130_fd_pr__pfet_g5v0d10v5 80 2]
set cascode [unit cascode sky130_fd_pr__pfet_g5v0d10v5 37.5 0.5]
set pushcascode [unit pushcascode sky130_fd_pr__pfet_g5v0d10v5 40 0.5]
set load [unit load sky130_fd_pr__pfet_g5v0d10v5 22 0.8]
set push [unit push sky130_fd_pr__pfet_g5v0d10v5 8 0.5]
set pull [unit pull sky130_fd_pr__nfet_g5v0d10v5 5 0.5]
set pullcascode [unit pullcascode sky130_fd_pr__nfet_g5v0d10v5 22 0.5]
set pulltail [unit pulltail sky130_fd_pr__nfet_g5v0d10v5 88 4]

# Draw a met2 strap out to its trunk, and for the ring's own net over both ring sides
proc strap {net x0 y0 x1 y1 wellnet} {
    global trunks ring straps
    if {[dict exists $trunks $net]} {
        lassign [dict get $trunks $net] centre width
        set x0 [expr {min($x0, $centre - $width / 2.0)}]
        set x1 [expr {max($x1, $centre + $width / 2.0)}]
    }
    if {$net eq $wellnet} {
        set reach [expr {$net eq "vss" ? $ring + 3.3 : $ring + 0.5}]
        set x0 [expr {min($x0, -$reach)}]
        set x1 [expr {max($x1, $reach)}]
        foreach side [list $ring -$ring [expr {$ring + 2.5}] [expr {-$ring - 2.5}]] {
            if {abs($side) > $reach} continue
            via via1 [expr {$side - 0.13}] [expr {$y0 + 0.2}] [expr {$side + 0.13}] [expr {$y1 - 0.2}]
        }
    }
    rect m2 $x0 $y0 $x1 $y1
    lappend straps [list $net $y0 $y1]
    return [list $net $y0 $y1]
}

# Draw a tap ring with the kit's guard ring procedure, with met1 on its sides only
proc tapring {x y0 y1 kind} {
    global sky130::ruleset
    set types [dict get {n {mvnsd mvnsc nwell} p {mvpsd mvpsc psub}} $kind]
    box values 0 [um [expr {($y0 + $y1) / 2.0}]] 0 [um [expr {($y0 + $y1) / 2.0}]]
    sky130::guard_ring [expr {2 * $x}] [expr {$y1 - $y0}] [dict merge $sky130::ruleset [dict create \
        plus_diff_type [lindex $types 0] plus_contact_type [lindex $types 1] \
        sub_type [lindex $types 2] diff_surround 0.06 full_metal 1 \
        viagl 100 viagr 100 viagt 0 viagb 0]]
}

# Draw a tap column across a ring
# Every diffusion must lie within 15 um of a tap (LU.2, LU.3), and the 80 um fingers are far
# longer than that, so each ABBA group gets a column on both sides.
proc rung {x y0 y1 kind} {
    set types [dict get {n {mvnsd mvnsc} p {mvpsd mvpsc}} $kind]
    rect [lindex $types 0] [expr {$x - 0.145}] [expr {$y0 - 0.145}] [expr {$x + 0.145}] [expr {$y1 + 0.145}]
    rect li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect [lindex $types 1] [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
}

# Draw a row of units in its tap ring
# The pattern letters are A and B for the two devices of a pair (A alone in a single row) and
# D for an end dummy, whose gate, source and drain are shorted to the ring by met1, and | for
# a tap column.
# Gate straps sit above the units, source and drain straps over the fingers or below them.
proc row {unit pattern nets gates body below wellnet kind ytop} {
    global ring
    dict with unit {}

    # Stack the gate straps, farthest first
    set y [expr {$ytop - 1.4}]
    set straplist {}
    foreach net [lreverse $gates] {
        lappend straplist [list $net [expr {$y - 1.2}] $y]
        set y [expr {$y - 1.8}]
    }
    set origin [expr {$y - 0.4 - $padhi}]
    set low [expr {$origin + $bottom}]
    set high [expr {$origin + $top}]

    # Split the fingers among the body straps, then stack the straps below them
    set slot [expr {($high - $low - 1.0 * ([llength $body] - 1)) / [llength $body]}]
    set y $high
    foreach net $body {
        lappend straplist [list $net [expr {$y - $slot}] $y]
        set y [expr {$y - $slot - 1.0}]
    }
    set y [expr {$low - 1.0}]
    foreach net $below {
        lappend straplist [list $net [expr {$y - 4.0}] $y]
        set y [expr {$y - 5.0}]
    }
    set ybottom [expr {min($y, $low - 1.4)}]

    # Lay the pattern out from the left, then centre it
    set width 0
    set places {}
    foreach letter [split $pattern ""] {
        set step [expr {$letter eq "|" ? 1.6 : $pitch}]
        lappend places [expr {$width + $step / 2.0}]
        set width [expr {$width + $step}]
    }
    set half [expr {$width / 2.0}]

    # Draw the straps across the row
    set placed {}
    foreach entry $straplist {
        lassign $entry net y0 y1
        lappend placed [strap $net -$half $y0 $half $y1 $wellnet]
    }
    set gatestraps [lrange $placed 0 [llength $gates]-1]
    set channelstraps [lrange $placed [llength $gates] end]
    set ybottom [expr {$ybottom - 0.6}]

    # Place the units and tie each terminal to its strap
    for {set i 0} {$i < [string length $pattern]} {incr i} {
        set x [expr {[lindex $places $i] - $half}]
        set letter [string index $pattern $i]
        box values [um $x] [um $origin] [um $x] [um $origin]
        if {$letter eq "|"} {
            rung $x $ybottom $ytop $kind
            continue
        }
        getcell $cell child 0 0
        if {$letter eq "D"} {
            set edge [expr {$column + 0.115}]
            rect m1 [expr {$x - $edge}] $low [expr {$x + $edge}] [expr {$origin + $padhi}]
            set side [expr {$x < 0 ? -$ring : $ring}]
            rect m1 $x [expr {($low + $high) / 2.0 - 0.5}] $side [expr {($low + $high) / 2.0 + 0.5}]
            continue
        }
        set terminals [dict get $nets $letter]
        rect m1 [expr {$x - $l - 0.125}] [expr {$origin + $padlo}] [expr {$x + $l + 0.125}] \
            [expr {$origin + $padhi}]
        foreach {terminal net} $terminals {
            set pool [expr {$terminal eq "G" ? $gatestraps : $channelstraps}]
            lassign [lsearch -inline -index 0 $pool $net] - y0 y1
            switch $terminal {
                S {set columns [list [expr {$x - $column}] [expr {$x + $column}]]}
                D {set columns [list $x]}
                G {set columns {}
                    rect m1 [expr {$x - 0.18}] [expr {$origin + $padlo}] [expr {$x + 0.18}] [expr {$y1 - 0.1}]
                    via via1 [expr {$x - 0.13}] [expr {$y0 + 0.15}] [expr {$x + 0.13}] [expr {$y1 - 0.15}]}
            }
            set middle [expr {($y0 + $y1) / 2.0}]
            set reach [expr {min(($y1 - $y0) / 2.0 - 0.15, 3.0)}]
            foreach column_x $columns {
                if {$y1 < $low} {
                    rect m1 [expr {$column_x - 0.115}] [expr {$y0 + 0.1}] [expr {$column_x + 0.115}] $low
                }
                via via1 [expr {$column_x - 0.13}] [expr {$middle - $reach}] [expr {$column_x + 0.13}] \
                    [expr {$middle + $reach}]
            }
        }
    }

    # Close the row in its ring
    tapring $ring $ybottom $ytop $kind
    return $ybottom
}

# Join the ring sides of a group of rows in met1 and paint its well
proc group {top bottom well} {
    global ring
    foreach side [list -$ring $ring] {
        rect m1 [expr {$side - 0.3}] $bottom [expr {$side + 0.3}] $top
    }
    if {$well ne ""} {
        rect $well [expr {-$ring - 1.5}] [expr {$bottom - 1.5}] [expr {$ring + 1.5}] [expr {$top + 1.5}]
    }
}

set pair22 D|ABBA|ABBA|ABBA|ABBA|ABBA|D
set pair18 D|ABBA|ABBA|ABBA|ABBA|D

# Draw the standing sources, push tail and cascodes in the vdda well
puts "sublume_output: drawing the vdda rows"
set top 0
set y [row $source80 $pair22 {A {S vdda D sl_mid G vb_bias} B {S vdda D sd_mid G vb_bias}} \
    vb_bias {sl_mid vdda sd_mid} {} vdda n $top]
set y [row $source80 $pair22 {A {S vdda D sl_mid G vb_mod} B {S vdda D sd_mid G vb_mod}} \
    vb_mod {sl_mid vdda sd_mid} {} vdda n [expr {$y - 1.0}]]
set y [row $source80 D|AAA|AAAA|AAA|D {A {S vdda D push_mid G vb_mod}} \
    vb_mod {vdda push_mid} {} vdda n [expr {$y - 1.0}]]
set y [row $pushcascode D|AAAAA|D {A {S push_mid D push_src G vcasp}} \
    vcasp {push_mid push_src} {} vdda n [expr {$y - 1.0}]]
set y [row $cascode $pair18 {A {S sl_mid D out G vcasp} B {S sd_mid D dummy G vcasp}} \
    vcasp {sl_mid sd_mid out dummy} {} vdda n [expr {$y - 1.0}]]
group $top $y nwell

# Draw the dummy load in its own well on load_well, which the dummy load loop drives
puts "sublume_output: drawing the dummy load"
set ring 35
set top [expr {$y - 5.0}]
set y [row $load D|AAAAA|AAAAA|D {A {S dummy D vpn G vpn}} vpn {dummy vpn} load_well load_well n $top]
group $top $y nwell

# Draw the push pair in its own well on push_src, with a narrower ring to keep the well small
puts "sublume_output: drawing the push pair"
set ring 35
set top [expr {$y - 5.0}]
set y [row $push $pair22 {A {S push_src D out G push_db} B {S push_src D dummy G push_d}} \
    {push_db push_d} {} {push_src out dummy} push_src n $top]
group $top $y nwell

# Draw the pull pair, cascode and tail inside an outer vss ring
puts "sublume_output: drawing the NMOS rows"
set ring 68
set outer [expr {$y - 6.0}]
set top [expr {$outer - 1.5}]
set y [row $pull $pair22 {A {S pull_src D out G pull_db} B {S pull_src D dummy G pull_d}} \
    {pull_db pull_d} {} {pull_src out dummy} vss p $top]
set pairbottom $y
set y [row $pullcascode D|AAAAA|D {A {S pull_mid D pull_src G vcasn}} \
    vcasn {pull_mid pull_src} {} vss p [expr {$y - 1.0}]]
set y [row $pulltail D|AA|AA|AA|AA|AA|D {A {S vss D pull_mid G vb_pull}} \
    vb_pull {vss pull_mid} {} vss p [expr {$y - 1.0}]]
group $top $y ""
tapring [expr {$ring + 2.5}] [expr {$y - 1.5}] $outer p
foreach side [list [expr {-$ring - 2.5}] [expr {$ring + 2.5}]] {
    rect m1 [expr {$side - 0.3}] [expr {$y - 1.5}] [expr {$side + 0.3}] $outer
}
set tailbottom $y

# Generate a kit device once for each size
set gencells {}
proc gencell_once {device name w l args} {
    global gencells
    set key $device/${w}x$l
    if {![dict exists $gencells $key]} {
        dict set gencells $key [generate $device $name $w $l {*}$args]
    }
    return [dict get $gencells $key]
}

# Place a MIM cap with its bottom plate on a trunk and its top plate tabbed over to another
# The tab must leave the top plate upwards, clear of the bottom plate's own met4 contact.
proc cap {name w l x y topx} {
    set cell [gencell_once sky130_fd_pr__cap_mim_m3_1 $name $w $l]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    set plate [expr {$x - 0.73}]
    set top [expr {$y + $l / 2.0}]
    rect m4 [expr {$plate - 1}] [expr {$top - 1.0}] [expr {$plate + 1}] [expr {$top + 2.8}]
    rect m4 [expr {min($plate, $topx) - 1}] [expr {$top + 0.8}] [expr {max($plate, $topx) + 1}] \
        [expr {$top + 2.8}]
    via via3 [expr {$topx - 0.6}] [expr {$top + 1.0}] [expr {$topx + 0.6}] [expr {$top + 2.6}]
    return [list [expr {$y - $l / 2.0 - 0.2}] [expr {$top + 2.8}]]
}

# Place the neutralising caps below the pull pair, mirrored on OUT and the dummy node
puts "sublume_output: placing the caps and trunks"
set reach {}
set y [expr {$pairbottom - 10.0}]
dict lappend reach out {*}[cap neutral_push_laser 6 6 -40 $y -48]
dict lappend reach push_d $y
dict lappend reach dummy {*}[cap neutral_push_dummy 6 6 40 $y 48]
dict lappend reach push_db $y
set y [expr {$y - 13.0}]
dict lappend reach out {*}[cap neutral_pull_laser 6 6 -40 $y -52]
dict lappend reach pull_d $y
dict lappend reach dummy {*}[cap neutral_pull_dummy 6 6 40 $y 52]
dict lappend reach pull_db $y

# Place the hold caps on the vdda and vss trunks
set y [expr {[lindex [lsearch -inline -index 0 $straps vdda] 1] - 30.0}]
dict lappend reach vdda {*}[cap hold_push 30 30 -127 $y -150]
dict lappend reach push_src [expr {$y + 17}]
set y [expr {$tailbottom + 25.0}]
dict lappend reach vss {*}[cap hold_pull 22 22 118 $y 148]
dict lappend reach pull_src [expr {$y + 12.8}]

# Run each trunk over its straps, with a via at each strap of its own net
dict for {net place} $trunks {
    lassign $place centre width
    set x0 [expr {$centre - $width / 2.0}]
    set x1 [expr {$centre + $width / 2.0}]
    set ys [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]
    foreach entry $straps {
        lassign $entry strapnet y0 y1
        if {$strapnet ne $net} continue
        lappend ys $y0 $y1
        via via2 [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
    }
    rect m3 $x0 [tcl::mathfunc::min {*}$ys] $x1 [tcl::mathfunc::max {*}$ys]
}

# Label a port on metal
proc port_label {net layer x y} {
    box values [um [expr {$x - 0.5}]] [um [expr {$y - 0.5}]] [um [expr {$x + 0.5}]] [um [expr {$y + 0.5}]]
    label $net c $layer
    port make
}
# Label the ports on their trunks or straps
foreach net {out push_d push_db pull_d pull_db vb_mod vcasp vdda vss load_well} {
    lassign [dict get $trunks $net] x
    set entry [lsearch -inline -index 0 $straps $net]
    port_label $net m3 $x [expr {([lindex $entry 1] + [lindex $entry 2]) / 2.0}]
}
foreach net {vb_bias vb_pull vcasn vpn} {
    set entry [lsearch -inline -index 0 -all $straps $net]
    set entry [lindex $entry end]
    port_label $net m2 4 [expr {([lindex $entry 1] + [lindex $entry 2]) / 2.0}]
}

# Write the GDS
select top cell
file mkdir build/gds
gds write build/gds/sublume_output.gds
puts "sublume_output: wrote build/gds/sublume_output.gds"
quit -noprompt
