# device sizes and nets, as in cells/ccii.spice
# w is the total width, nf the fingers, parts the instances that share them for matching.
# xmpb's 35 um is drawn as two fingers of the row's height; lvs adds parallel fingers.
# resistors give width and total length; the snake's segments follow from the length.
set devices {
    xmb1    nfet     5     1      5  1 {IBA IBA VSS VSS}
    xmtail  nfet     30    1      30 1 {tail IBA VSS VSS}
    xmb2    nfet     2     1      2  1 {pbias IBA VSS VSS}
    xmb5    nfet     1.21  2      1  1 {pbias IBB branchdeg VSS}
    xmb3    nfet     2.42  2      1  1 {pcasc IBB pcascdeg VSS}
    xmb4    nfet     0.5   1      1  1 {pcasc2 IBA VSS VSS}
    xmb6    nfet     2.49  2      1  1 {pcasc2 IBB pcasc2deg VSS}
    xmnc    nfet     0.5   14     1  1 {ncasc ncasc VSS VSS}
    xmrc    nfet     7.06  0.5    1  1 {IBB ocasc rbottom VSS}
    xmr     nfet     28.28 2      2  1 {rbottom IBB rdeg VSS}
    xm11a   nfet     8     0.5    1  2 {first ncasc load1 VSS}
    xm11b   nfet     8     0.5    1  2 {mirror ncasc load2 VSS}
    xm10a   nfet     4     1      1  2 {load1 mirror deg1 VSS}
    xm10b   nfet     4     1      1  2 {load2 mirror deg2 VSS}
    xm7c    nfet     72    0.5    8  1 {X ocasc xbottom VSS}
    xm7     nfet     268   2      16 1 {xbottom IBB xdeg VSS}
    xm9c    nfet     72    0.5    8  1 {Z ocasc zbottom VSS}
    xm9     nfet     268   2      16 1 {zbottom IBB zdeg VSS}
    xcdn    nfet     10    10     1  1 {VSS ncasc VSS VSS}
    xcdo    nfet     10    10     1  1 {VSS ocasc VSS VSS}
    xm1     nvt      48    0.9    4  2 {fold1 Y tail VSS}
    xm2     nvt      48    0.9    4  2 {fold2 XS tail VSS}
    xmdummy nvt      24    0.9    2  2 {VSS VSS VSS VSS}
    xmpb    pfet     35    1      2  1 {pdiode pbias VDD VDD}
    xmpbc   pfet_lvt 20    0.7    1  1 {pbias pcasc pdiode VDD}
    xmpc    pfet_lvt 8     0.7    1  1 {pcasc pcasc pcascsource VDD}
    xmpc2   pfet_lvt 0.5   0.35   1  1 {pcasc2 pcasc2 pcsource VDD}
    xmp4    pfet     7     1      1  1 {ncasc pbias VDD VDD}
    xmp5    pfet     11.9  1      1  1 {ocasc pbias VDD VDD}
    xm3     pfet     280   1      14 2 {fold1 pbias VDD VDD}
    xm4     pfet     280   1      14 2 {fold2 pbias VDD VDD}
    xm5a    pfet_lvt 40    0.7    4  2 {first pcasc fold1 VDD}
    xm5b    pfet_lvt 40    0.7    4  2 {mirror pcasc fold2 VDD}
    xm6     pfet_lvt 68    0.85   4  1 {xtop first s6 VDD}
    xm6c    pfet_lvt 240   0.35   16 1 {X pcasc2 xtop VDD}
    xm8     pfet_lvt 68    0.85   4  1 {ztop first s8 VDD}
    xm8c    pfet_lvt 240   0.35   16 1 {Z pcasc2 ztop VDD}
    xcdp    pfet_lvt 10    10     1  1 {VDD pcasc VDD VDD}
    xcdp2   pfet_lvt 10    10     1  1 {VDD pcasc2 VDD VDD}
    xrb5    res      0.69  441.92 1  1 {branchdeg VSS VSS}
    xrb3    res      0.69  221.15 1  1 {pcascdeg VSS VSS}
    xrpc    res      0.69  219    1  1 {VDD pcascsource VSS}
    xrb6    res      0.69  214.77 1  1 {pcasc2deg VSS VSS}
    xrpc2   res      0.69  280    1  1 {VDD pcsource VSS}
    xrd     res      0.69  316    1  1 {ocasc IBB VSS}
    xr10a   res      1.41  42     1  1 {deg1 VSS VSS}
    xr10b   res      1.41  42     1  1 {deg2 VSS VSS}
    xr6     res      2.85  0.6    1  1 {VDD s6 VSS}
    xr7     res      2.85  16.12  1  1 {xdeg VSS VSS}
    xr8     res      2.85  0.6    1  1 {VDD s8 VSS}
    xr9     res      2.85  16.12  1  1 {zdeg VSS VSS}
    xrr     res      2.85  163.41 1  1 {rdeg VSS VSS}
    xcc     mim      35    35     1  1 {load1 X}
}

# placement
# the bottom row hangs from y = 0, the top row stands on the channel. a number in the
# bottom row sets the gap to the next device; the input pair sits close inside one
# thick-oxide area. a top group starts at a bottom device's left edge, after the group
# before it, or centered between two bottom devices.
set bottom {
    xmb5 xmb3 xmb6 xmb4 xmb1 xmb2 xmtail
    3 xmdummy_0 0.6 xm1_0 0.6 xm2_0 0.6 xm2_1 0.6 xm1_1 0.6 xmdummy_1 3
    xm10a_0 xm10b_0 xm10b_1 xm10a_1 xr10a xr10b xm11a_0 xm11b_0 xm11b_1 xm11a_1
    xcc xm7 xm7c xmrc xr6 xr7 xrr xr9 xr8 xmr xm9c xm9
}
set top {
    {left xmb5 {xrb5 xrd xrpc}}
    {after 3 {xcdn xcdo xmnc}}
    {after 3 {xcdp xcdp2 xmpb xmpbc xmpc xmpc2 xmp4 xmp5}}
    {after 3 {xm3_0 xm4_0 xm4_1 xm3_1 xm5a_0 xm5b_0 xm5b_1 xm5a_1}}
    {center {xm7c xm9c} {xm6c xm6 xm8 xm8c}}
    {after 3 {xrpc2 xrb3 xrb6}}
}
set gap 1.5

# channel tracks from the bottom row up, mostly nets of the bottom row lowest, so that
# risers from the two rows pass each other. joined nets meet on metal2 and need none. nets
# in braces share a track, apart along it.
set tracks {
    VDD {deg1 rdeg} {deg2 rbottom} {load2 xdeg} {load1 zdeg} IBA branchdeg pcascdeg
    pcasc2deg IBB ncasc ocasc mirror {XS X} Z {tail s6} {Y s8} fold1 fold2 pcasc2 first
    pcasc pbias pcascsource {pdiode pcsource} VSS
}
set joins {xtop {xm6c xm6} ztop {xm8 xm8c} xbottom {xm7 xm7c} zbottom {xm9c xm9}}
set ports {Y left XS left IBA left IBB left X right Z right}
set pitch 0.7

set generator {
    nfet sky130_fd_pr__nfet_01v8
    pfet sky130_fd_pr__pfet_01v8
    pfet_lvt sky130_fd_pr__pfet_01v8_lvt
    nvt  sky130_fd_pr__nfet_03v3_nvt
    mim  sky130_fd_pr__cap_mim_m3_1
}
# gate bar offset from the diffusion edge, and how far a generated cell reaches past its ring
set gate_offset {nfet 0.275 nvt 0.275 pfet 0.32 pfet_lvt 0.32}
set margin {nfet 0.265 pfet 0.265 pfet_lvt 0.265 nvt 0 res 0.265 mim 0}

proc snapped {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snapped [expr {min($x1, $x2)}]]um [snapped [expr {min($y1, $y2)}]]um \
        [snapped [expr {max($x1, $x2)}]]um [snapped [expr {max($y1, $y2)}]]um
    paint $layer
}

proc centered {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# vias are painted after all metal, so that metal never paints over a cut
set cuts {}
proc cut {layer x y size} {
    lappend ::cuts [list $layer $x $y $size]
}

# metal1 to metal3 at a point
proc stack {x y} {
    centered metal1 $x $y 0.28 0.34
    centered metal2 $x $y 0.38 0.32
    centered metal3 $x $y 0.4 0.4
    cut via1 $x $y 0.28
    cut via2 $x $y 0.28
}

# instances
load ccii
units microns
set drawn 0
foreach {name type w l nf count nets} $devices {
    for {set i 0} {$i < $count} {incr i} {
        set instance [expr {$count > 1 ? "${name}_$i" : $name}]
        set kind($instance) $type
        set net($instance) $nets
        set length($instance) $l
        if {$type eq "res"} {
            # segments fit the row's height, and an even count puts both ends on one side.
            # magic's extracted length counts the bends, so the segments are shortened until
            # that length equals the schematic's. a segment off the 0.01 um grid comes out
            # longer than asked, so it is rounded there.
            set longest [expr {$name in $bottom ? 30.0 : 20.0}]
            set segments [expr {$l > $longest ? 2 * int(ceil($l / (2 * $longest))) : 1}]
            if {$segments > 1} {
                set segment [expr {($l - $w - 0.72 + $segments * ($w - 0.48)) / $segments}]
            } else {
                set segment $l
            }
            set code [string map {. p} [format %.2f $w]]
            set cell sky130_fd_pr__res_high_po_$code
            set parameters [list l [format %.2f $segment] nx $segments viagb 100]
            if {$segments > 1} {lappend parameters snake 1}
            set fingers($instance) $segments
            set finger($instance) $w
        } elseif {$type eq "mim"} {
            set cell [dict get $generator mim]
            # the generator stops at 30 um unless told otherwise; neither deck limits a plate's size
            set parameters [list w $w l $l wmax $w lmax $l]
        } else {
            set cell [dict get $generator $type]
            set fingers($instance) [expr {$nf >= $count ? $nf / $count : 1}]
            set finger($instance) [expr {$w / double($fingers($instance) * $count)}]
            set ring [expr {[string match pfet* $type] ? "viagt" : "viagb"}]
            set parameters [list w [snapped $finger($instance)] l $l nf $fingers($instance) $ring 100]
            # the input pair shares one tap strip; a ring between devices would split the native implant
            if {$type eq "nvt"} {set parameters [lreplace $parameters end-1 end guard 0]}
        }
        # a copy may not land on another copy, so each is drawn at its own spot first
        incr drawn
        box [expr {$drawn * 100}]um -500um [expr {$drawn * 100}]um -500um
        magic::gencell sky130::$cell $instance {*}$parameters
        select cell $instance
        lassign [box values] x1 y1 x2 y2
        set edge [dict get $margin $type]
        set half_x($instance) [expr {($x2 - $x1) / 2.0 - $edge}]
        set half_y($instance) [expr {($y2 - $y1) / 2.0 - $edge}]
        set center_x($instance) [expr {($x1 + $x2) / 2.0}]
        set center_y($instance) [expr {($y1 + $y2) / 2.0}]
        select clear
    }
}

proc put {instance x y} {
    select cell $instance
    move e [snapped [expr {$x - $::center_x($instance)}]]um
    move n [snapped [expr {$y - $::center_y($instance)}]]um
    select clear
    set ::center_x($instance) $x
    set ::center_y($instance) $y
}

# bottom row
set x 0.0
set space $gap
set previous ""
foreach item $bottom {
    if {[string is double $item]} {
        set space $item
        continue
    }
    if {$previous ne ""} {
        set x [expr {$x + $space}]
    }
    set x [expr {$x + $half_x($item)}]
    set top_edge [expr {$kind($item) eq "mim" ? -2.0 : 0.0}]
    put $item $x [expr {$top_edge - $half_y($item)}]
    set row($item) bottom
    set left_gap($item) [expr {$previous eq "" ? $gap : $space}]
    set right_gap($item) $gap
    if {$previous ne ""} {set right_gap($previous) $left_gap($item)}
    set x [expr {$x + $half_x($item)}]
    set space $gap
    set previous $item
}
set bottom_right $x

# channel height from the track count
set channel [expr {1.4 + [llength $tracks] * $pitch + 0.6}]
set index 0
foreach names $tracks {
    foreach name $names {
        set track($name) [expr {1.4 + $index * $pitch}]
        set sharing($name) $names
    }
    incr index
}

# top row groups, each group of pfets in one well
set wells {}
foreach group $top {
    lassign $group anchor reference members
    set width [expr {$gap * ([llength $members] - 1)}]
    foreach item $members {
        set width [expr {$width + 2 * $half_x($item)}]
    }
    switch $anchor {
        left {set x [expr {$center_x($reference) - $half_x($reference)}]}
        after {set x [expr {$x - $gap + $reference}]}
        center {
            lassign $reference first second
            set x [expr {($center_x($first) + $center_x($second) - $width) / 2.0}]
        }
    }
    if {[info exists group_end] && $x < $group_end + $gap} {
        error "top group [lindex $members 0] overlaps the group before it"
    }
    set well 0
    set start $x
    foreach item $members {
        if {[string match pfet* $kind($item)]} {set well 1}
        set x [expr {$x + $half_x($item)}]
        put $item $x [expr {$channel + $half_y($item)}]
        set row($item) top
        set left_gap($item) $gap
        set right_gap($item) $gap
        set x [expr {$x + $half_x($item) + $gap}]
    }
    set group_end [expr {$x - $gap}]
    if {$well} {lappend wells [list [expr {$start - 0.3}] [expr {$group_end + 0.3}]]}
}

# pins
# each pin lists its riser positions in order of preference, the y where its riser
# starts, and how its own metal reaches the chosen position
set joined [dict keys $joins]
proc supply {instance name} {
    expr {($name eq "VSS" && $::row($instance) eq "bottom") || ($name eq "VDD" && $::row($instance) eq "top")}
}

set pins {}
foreach instance [array names kind] {
    set type $kind($instance)
    set cx $center_x($instance)
    set cy $center_y($instance)
    set toward [expr {$row($instance) eq "bottom" ? 1.0 : -1.0}]
    if {$type eq "mim"} {
        lassign $net($instance) plate bottom_plate
        lappend pins [list $instance t $plate [list [expr {$cx - 5}]] [expr {$cy + $half_y($instance) + 1.9}] cap_top]
        lappend pins [list $instance b $bottom_plate [list [expr {$cx + 5}]] [expr {$cy + $half_y($instance) - 0.2}] cap_bottom]
        continue
    }
    # a body tap faces its rail, or the channel where its net has a track
    set body [lindex $net($instance) end]
    set side [expr {[supply $instance $body] ? -$toward : $toward}]
    set ring_y [expr {$cy + $side * $half_y($instance)}]
    if {$type eq "nvt"} {
        set ring_y [expr {$ring_y - 0.5}]
        set hx $half_x($instance)
        rect mvpsubdiff [expr {$cx - $hx - 0.35}] [expr {$ring_y - 0.25}] [expr {$cx + $hx + 0.35}] [expr {$ring_y + 0.25}]
        rect locali [expr {$cx - $hx - 0.35}] [expr {$ring_y - 0.165}] [expr {$cx + $hx + 0.35}] [expr {$ring_y + 0.165}]
        rect metal1 [expr {$cx - $hx - 0.35}] [expr {$ring_y - 0.17}] [expr {$cx + $hx + 0.35}] [expr {$ring_y + 0.17}]
        cut mvpsubdiffcont $cx $ring_y [list [expr {2 * $hx}] 0.17]
        cut viali $cx $ring_y [list [expr {2 * $hx}] 0.17]
    }
    lappend pins [list $instance b $body [list $cx] $ring_y ring]
    if {$type eq "res"} {
        set count $fingers($instance)
        set step [expr {$finger($instance) + 0.48}]
        set end [expr {$half_y($instance) - 1.645}]
        set first_x [expr {$cx - ($count - 1) / 2.0 * $step}]
        set last_x [expr {$cx + ($count - 1) / 2.0 * $step}]
        if {$count == 1} {
            set ends [list [list $first_x [expr {$cy + $end}] {-0.8 0.8 0}] [list $first_x [expr {$cy - $end}] {0.8 -0.8 0}]]
        } else {
            # a bridge on metal1 may run over the snake's bends, up to a third of its width
            set from_first {0 -0.8}
            for {set offset 0.8} {$offset < ($count - 1) * $step / 3.0} {set offset [expr {$offset + 0.8}]} {
                lappend from_first $offset
            }
            set from_last {}
            foreach offset $from_first {lappend from_last [expr {-$offset}]}
            set ends [list [list $first_x [expr {$cy - $end}] $from_first] [list $last_x [expr {$cy - $end}] $from_last]]
        }
        foreach terminal {p m} name [lrange $net($instance) 0 1] contact $ends {
            lassign $contact ex ey offsets
            set choices {}
            foreach offset $offsets {lappend choices [expr {$ex + $offset}]}
            lappend pins [list $instance $terminal $name $choices $ey [list contact $ex]]
        }
        continue
    }
    lassign $net($instance) drain gate source
    set count $fingers($instance)
    set fw $finger($instance)
    set step [expr {$length($instance) + 0.29}]
    set edge [expr {$cy + $toward * $fw / 2.0}]
    # source and drain straps, the near one toward the channel
    set near [expr {max(0.25, min(0.45, $fw / 4.0))}]
    set far [expr {$near + max(0.5, min(0.7, $fw / 2.0))}]
    if {$count == 1} {set far $near}
    set near_y [expr {$edge - $toward * $near}]
    set far_y [expr {$edge - $toward * $far}]
    set stripes {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend stripes [expr {$cx + ($k - $count / 2.0) * $step}]
    }
    # positions 0.8 um past the outer stripes, where the gap to a neighbour allows
    set before {}
    set after {}
    if {$left_gap($instance) >= 1} {lappend before [expr {[lindex $stripes 0] - 0.8}]}
    if {$right_gap($instance) >= 1} {lappend after [expr {[lindex $stripes end] + 0.8}]}
    set even {}
    set odd {}
    for {set k 0} {$k <= $count} {incr k} {
        if {$k % 2} {lappend odd [lindex $stripes $k]} else {lappend even [lindex $stripes $k]}
    }
    if {[llength [lsort -unique $net($instance)]] == 1} {
        # dummy: every terminal on the ring's metal
        set low [expr {min($ring_y, $cy - $toward * ($fw / 2.0 + 0.39))}]
        set high [expr {max($ring_y, $cy + $toward * ($fw / 2.0 + 0.39))}]
        rect metal1 [expr {[lindex $stripes 0] - 0.115}] $low [expr {[lindex $stripes end] + 0.115}] $high
        continue
    }
    set near_terminal [expr {$source in $joined ? "s" : "d"}]
    # a single finger has both terminals at one height, so each reaches out on its own side
    if {$count == 1} {
        set outside [list $after $before]
    } else {
        set outside [list [concat $before $after] [concat $before $after]]
    }
    foreach terminal {d s} name [list $drain $source] positions [list $odd $even] outside $outside {
        set y [expr {$terminal eq $near_terminal ? $near_y : $far_y}]
        set strap($instance,$terminal) [list $y $positions]
        if {$name in $joined} continue
        lappend pins [list $instance $terminal $name [concat $positions $outside] $y [list strap $positions]]
    }
    set gate_y [expr {$edge + $toward * [dict get $gate_offset $type]}]
    set pads {}
    for {set k 0} {$k < $count} {incr k} {
        lappend pads [expr {$cx + ($k + 0.5 - $count / 2.0) * $step}]
    }
    # the via sits off the bar, away from the stripes' ends
    set via_y [expr {$gate_y + $toward * 0.055}]
    lappend pins [list $instance g $gate [concat $stripes $before $after] $via_y [list gate $pads $gate_y]]

    # the far side's gate contacts are joined too; alone, those of a 0.35 um gate are under
    # metal1's least area
    set far_gate_y [expr {$cy - $toward * ($fw / 2.0 + [dict get $gate_offset $type])}]
    rect metal1 [expr {[lindex $pads 0] - 0.2}] [expr {$far_gate_y - 0.115}] [expr {[lindex $pads end] + 0.2}] [expr {$far_gate_y + 0.115}]
}

# riser positions
# pins of the bottom row choose first; a riser takes the first position that keeps
# 0.3 um of metal3 from every other riser, or lies on one of its own net
set risers {}
proc clash {x y1 y2 name} {
    foreach riser $::risers {
        lassign $riser other_x other_y1 other_y2 other
        set apart [expr {abs($other_x - $x)}]
        if {$apart < 0.001 && $other eq $name} continue
        if {$apart < 0.699 && $y1 < $other_y2 + 0.3 && $other_y1 < $y2 + 0.3} {
            set ::blocker $riser
            return 1
        }
    }
    return 0
}

set rail_low 0.0
set rail_high $channel
foreach instance [array names kind] {
    set low [expr {$center_y($instance) - $half_y($instance)}]
    set high [expr {$center_y($instance) + $half_y($instance)}]
    set rail_low [expr {min($rail_low, $low - 0.8)}]
    set rail_high [expr {max($rail_high, $high + 0.8)}]
}

proc order {pin} {
    lassign $pin instance terminal name
    set rank [expr {$::row($instance) eq "bottom" ? 0 : 2}]
    if {[supply $instance $name]} {incr rank}
    return $rank
}
set ranked {}
foreach pin $pins {lappend ranked [list [order $pin] $pin]}

set placed {}
foreach entry [lsort -integer -index 0 $ranked] {
    lassign [lindex $entry 1] instance terminal name choices y how
    if {[supply $instance $name]} {
        set end [expr {$row($instance) eq "bottom" ? $rail_low - 0.5 : $rail_high + 0.5}]
    } elseif {[info exists track($name)]} {
        set end $track($name)
    } else {
        error "net $name of $instance has no track"
    }
    set y1 [expr {min($y, $end) - 0.2}]
    set y2 [expr {max($y, $end) + 0.2}]
    set chosen ""
    foreach x $choices {
        if {![clash $x $y1 $y2 $name]} {
            set chosen $x
            break
        }
    }
    if {$chosen eq ""} {
        error "no riser position for $instance $terminal ($name) among $choices, last blocked by $::blocker"
    }
    lappend risers [list $chosen $y1 $y2 $name]
    lappend placed [list $instance $terminal $name $chosen $y $end $how]
}

# straps and gate bars
foreach key [array names strap] {
    lassign [split $key ,] instance terminal
    lassign $strap($key) y positions
    set low [lindex $positions 0]
    set high [lindex $positions end]
    foreach pin $placed {
        lassign $pin other other_terminal name x
        if {$other eq $instance && $other_terminal eq $terminal} {
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
        }
    }
    rect metal2 [expr {$low - 0.19}] [expr {$y - 0.16}] [expr {$high + 0.19}] [expr {$y + 0.16}]
    foreach x $positions {
        centered metal1 $x $y 0.28 0.34
        cut via1 $x $y 0.28
    }
}

proc terminal {instance name} {
    expr {[lindex $::net($instance) 0] eq $name ? "d" : "s"}
}
foreach {name pair} $joins {
    lassign $pair left right
    lassign $strap($left,[terminal $left $name]) y from
    lassign $strap($right,[terminal $right $name]) other to
    if {abs($y - $other) > 0.001} {error "$name: straps of $left and $right differ in height"}
    rect metal2 [lindex $from end] [expr {$y - 0.16}] [lindex $to 0] [expr {$y + 0.16}]
}

# risers, their stacks and the channel
foreach pin $placed {
    lassign $pin instance terminal name x y end how
    set type [lindex $how 0]
    switch $type {
        strap {
            centered metal2 $x $y 0.38 0.32
            cut via2 $x $y 0.28
        }
        gate {
            lassign $how type pads bar
            set low [expr {min([lindex $pads 0], $x) - 0.14}]
            set high [expr {max([lindex $pads end], $x) + 0.14}]
            rect metal1 $low [expr {$bar - 0.115}] $high [expr {$bar + 0.115}]
            stack $x $y
        }
        ring {
            stack $x $y
        }
        contact {
            # a snake's end contacts come without metal
            set ex [lindex $how 1]
            set w $finger($instance)
            if {$fingers($instance) > 1} {
                centered metal1 $ex $y [expr {$w - 0.1}] 2.105
                cut viali $ex $y [list [expr {$w - 0.16}] 1.985]
                rect metal1 $ex [expr {$y - 0.17}] $x [expr {$y + 0.17}]
            }
            stack $x $y
        }
        cap_top {
            # the plate's via stays 1.34 um from the cap
            rect metal4 [expr {$x - 0.25}] [expr {$y - 2.6}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            cut via3 $x $y 0.32
        }
        cap_bottom {}
    }
    set y1 [expr {min($y, $end) - 0.2}]
    set y2 [expr {max($y, $end) + 0.2}]
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    if {[info exists track($name)] && $end == $track($name)} {
        cut via3 $x $end 0.32
        lappend reach($name) $x
    }
}

# cell edges, supply rails and the links from the channel's supply tracks to the rails
set left_edge -4.0
set right_edge [expr {$bottom_right + 3.0}]
rect metal3 $left_edge [expr {$rail_low - 2.5}] $right_edge [expr {$rail_low - 0.5}]
rect metal3 $left_edge [expr {$rail_high + 0.5}] $right_edge [expr {$rail_high + 2.5}]
foreach {name link rail} [list VDD -2.5 [expr {$rail_high + 1.0}] VSS -1.5 [expr {$rail_low - 1.0}]] {
    if {![info exists reach($name)]} continue
    lappend reach($name) $link
    rect metal3 [expr {$link - 0.2}] $track($name) [expr {$link + 0.2}] $rail
    centered metal3 $link $track($name) 0.4 0.4
    cut via3 $link $track($name) 0.32
}

foreach name [array names reach] {
    set low [tcl::mathfunc::min {*}$reach($name)]
    set high [tcl::mathfunc::max {*}$reach($name)]
    if {[dict exists $ports $name]} {
        if {[dict get $ports $name] eq "left"} {set low $left_edge} else {set high $right_edge}
    }
    set track_span($name) [list $low $high]
    rect metal4 [expr {$low - 0.2}] [expr {$track($name) - 0.2}] [expr {$high + 0.2}] [expr {$track($name) + 0.2}]
}
foreach name [array names track_span] {
    lassign $track_span($name) low high
    foreach other $sharing($name) {
        if {$other eq $name || ![info exists track_span($other)]} continue
        lassign $track_span($other) other_low other_high
        if {$low < $other_high + 0.8 && $other_low < $high + 0.8} {
            error "$name and $other overlap on their shared track"
        }
    }
}

set well_high [expr {$rail_high - 0.5}]
foreach span $wells {
    lassign $span low high
    rect nwell $low [expr {$channel - 0.3}] $high $well_high
}

foreach entry $cuts {
    lassign $entry layer x y size
    lassign [concat $size $size] width height
    centered $layer $x $y $width $height
}

# ports on metal at the edges
proc edge_port {name layer x y} {
    box [snapped [expr {$x - 0.2}]]um [snapped [expr {$y - 0.2}]]um [snapped [expr {$x + 0.2}]]um [snapped [expr {$y + 0.2}]]um
    label $name c $layer
    port make
}
edge_port VDD metal3 [expr {$left_edge + 0.3}] [expr {$rail_high + 1.5}]
edge_port VSS metal3 [expr {$left_edge + 0.3}] [expr {$rail_low - 1.5}]
foreach {name side} $ports {
    set x [expr {$side eq "left" ? $left_edge + 0.2 : $right_edge - 0.2}]
    edge_port $name metal4 $x $track($name)
}

select top cell
file mkdir build/layout
gds write build/layout/ccii.gds
quit -noprompt
