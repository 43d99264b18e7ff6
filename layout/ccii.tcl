# device sizes and nets, as in cells/ccii.spice
# w is the total width, nf the fingers, parts the instances that share them for matching.
# xmpb's 35 um is drawn as two fingers of the row's height; lvs adds parallel fingers.
# a dummy names the device whose fingers it copies in place of w and l.
# resistors give width and total length; the snake's segments follow from the length.
# a resistor of the strip array gives one strip's length instead, with its strips in
# series as nf and in parallel as parts.
set devices {
    xmb1    nfet     5     1      5  1 {IBA IBA VSS VSS}
    xmtail  nfet     30    1      30 1 {tail IBA VSS VSS}
    xmb2    nfet     2     1      2  1 {pbias IBA VSS VSS}
    xmb5    nfet     1.21  2      1  1 {pbias IBB branchdeg VSS}
    xmb3    nfet     2.42  2      1  1 {pcasc IBB pcascdeg VSS}
    xmrs    nfet     14.14 2      1  1 {pcasc2 IBB rsdeg VSS}
    xmnc    nfet     0.5   14     1  1 {ncasc ncasc VSS VSS}
    xmrc    nfet     7.06  0.5    1  1 {IBB ocasc rbottom VSS}
    xmr     nfet     28.28 2      2  1 {rbottom IBB rdeg VSS}
    xm11a   nfet     8     0.5    1  2 {first ncasc load1 VSS}
    xm11b   nfet     8     0.5    1  2 {mirror ncasc load2 VSS}
    xm10a   nfet     4     1      1  2 {load1 mirror deg1 VSS}
    xm10b   nfet     4     1      1  2 {load2 mirror deg2 VSS}
    xm7c    nfet     72    0.5    8  2 {X ocasc xbottom VSS}
    xm7     nfet     268   2      16 4 {xbottom IBB xdeg VSS}
    xm9c    nfet     72    0.5    8  2 {Z ocasc zbottom VSS}
    xm9     nfet     268   2      16 4 {zbottom IBB zdeg VSS}
    xm7d    dummy    xm7   -      2  2 {VSS VSS VSS VSS}
    xcdn    nfet     10    10     1  1 {VSS ncasc VSS VSS}
    xcdo    nfet     10    10     1  1 {VSS ocasc VSS VSS}
    xm1     nvt      48    0.9    4  2 {fold1 Y tail VSS}
    xm2     nvt      48    0.9    4  2 {fold2 XS tail VSS}
    xmdummy nvt      24    0.9    2  2 {VSS VSS VSS VSS}
    xmpb    pfet     35    1      2  1 {pdiode pbias VDD VDD}
    xmpbc   pfet_lvt 20    0.7    1  1 {pbias pcasc pdiode VDD}
    xmpc    pfet_lvt 8     0.7    1  1 {pcasc pcasc pcascsource VDD}
    xm6r    pfet_lvt 8.44  2      1  1 {d6r pcasc2 s6r VDD}
    xm6cr   pfet_lvt 8     4      1  1 {pcasc2 pcasc2 d6r VDD}
    xmp4    pfet     7     1      1  1 {ncasc pbias VDD VDD}
    xmp5    pfet     11.9  1      1  1 {ocasc pbias VDD VDD}
    xm3     pfet     280   1      14 2 {fold1 pbias VDD VDD}
    xm4     pfet     280   1      14 2 {fold2 pbias VDD VDD}
    xm5a    pfet_lvt 40    0.7    4  2 {first pcasc fold1 VDD}
    xm5b    pfet_lvt 40    0.7    4  2 {mirror pcasc fold2 VDD}
    xm6     pfet_lvt 68    0.85   4  2 {xtop first s6 VDD}
    xm6c    pfet_lvt 240   0.35   16 2 {X pcasc2 xtop VDD}
    xm8     pfet_lvt 68    0.85   4  2 {ztop first s8 VDD}
    xm8c    pfet_lvt 240   0.35   16 2 {Z pcasc2 ztop VDD}
    xcdp    pfet_lvt 10    10     1  1 {VDD pcasc VDD VDD}
    xcdp2   pfet_lvt 10    10     1  1 {VDD pcasc2 VDD VDD}
    xrb5    res      0.69  441.92 1  1 {branchdeg VSS VSS}
    xrb3    res      0.69  221.15 1  1 {pcascdeg VSS VSS}
    xrpc    res      0.69  219    1  1 {VDD pcascsource VSS}
    xrrs    res      0.69  78     1  1 {rsdeg VSS VSS}
    xr6r    res      2.85  37.15  1  1 {VDD s6r VSS}
    xrd     res      0.69  316    1  1 {ocasc IBB VSS}
    xr10a   res      1.41  42     1  1 {deg1 VSS VSS}
    xr10b   res      1.41  42     1  1 {deg2 VSS VSS}
    xr6     res      2.85  7.43   1  4 {VDD s6 VSS}
    xr7     res      2.85  7.43   2  1 {xdeg VSS VSS}
    xr8     res      2.85  7.43   1  4 {VDD s8 VSS}
    xr9     res      2.85  7.43   2  1 {zdeg VSS VSS}
    xrr     res      2.85  7.43   19 1 {rdeg VSS VSS}
    xcc     mim      35    35     1  1 {load1 X}
}

proc row_of {name} {
    foreach {entry type w l nf count nets} $::devices {
        if {$entry eq $name} {return [list $type $w $l $nf $count $nets]}
    }
    error "$name is not in the device table"
}

# common centroid: each pair's parts split evenly about the center, abba from the left
# and mirrored on the right, outer pairs first, with a dummy at each end
proc centroid {center pairs {dummy ""}} {
    set left {}
    foreach pair $pairs {
        lassign $pair a b
        set count [lindex [row_of $a] 4]
        if {$count % 2 || $count != [lindex [row_of $b] 4]} {
            error "$a and $b need the same even count of parts"
        }
        for {set k 0} {$k < $count} {incr k} {
            lappend left [expr {$k % 4 == 0 || $k % 4 == 3 ? $a : $b}]
        }
    }
    set named {}
    foreach name [concat $dummy $left $center [lreverse $left] $dummy] {
        if {[lindex [row_of $name] 4] == 1} {
            lappend named $name
            continue
        }
        if {![info exists next($name)]} {set next($name) 0}
        lappend named ${name}_$next($name)
        incr next($name)
    }
    return $named
}

# strip array: each pair's strips in runs, a a b b from the left and mirrored on the
# right, the center resistor's strips between them and a dummy strip at each end
proc strip_order {center pairs} {
    set left {}
    foreach pair $pairs {
        set counts {}
        foreach name $pair {
            lassign [row_of $name] type w l nf count
            lappend counts [expr {$nf * $count}]
        }
        lassign $counts a b
        if {$a % 2 || $a != $b} {error "$pair need the same even count of strips"}
        foreach name $pair {lappend left {*}[lrepeat [expr {$a / 2}] $name]}
    }
    lassign [row_of $center] type w l nf count
    return [concat dummy $left [lrepeat [expr {$nf * $count}] $center] [lreverse $left] dummy]
}

# placement
# the bottom row hangs from y = 0, the top row stands on the channel. a number in the
# bottom row sets the gap to the next device; the input pair sits close inside one
# thick-oxide area. a top group starts at a bottom device's left edge, after the group
# before it, or centered between two bottom devices, and steps over a supply strap.
# the stack-top replica sits beside the stacks.
set strip_owner [strip_order xrr {{xr6 xr8} {xr7 xr9}}]
set bottom [concat {
    xmb5 xmb3 xmb1 xmb2 xmtail
    3 xmdummy_0 0.6 xm1_0 0.6 xm2_0 0.6 xm2_1 0.6 xm1_1 0.6 xmdummy_1 3
    xm10a_0 xm10b_0 xm10b_1 xm10a_1 xr10a xr10b xm11a_0 xm11b_0 xm11b_1 xm11a_1
    xcc
} [centroid xmr {{xm7 xm9} {xm7c xm9c}} xm7d] {3 strips 3 xmrc xmrs}]
set top [list \
    {left xmb5 {xrb5 xrd xrpc}} \
    {after 6 {xcdn xcdo xmnc}} \
    {after 3 {xcdp xmpb xmpbc xmpc xmp4 xmp5}} \
    {after 3 {xm3_0 xm4_0 xm4_1 xm3_1 xm5a_0 xm5b_0 xm5b_1 xm5a_1}} \
    {after 3 {xr6r xrrs xrb3}} \
    {after 3 {xcdp2 xm6cr xm6r}} \
    [list center {strips strips} [centroid "" {{xm6c xm8c} {xm6 xm8}}]]]
set gap 1.5

# channel tracks from the bottom row up, mostly nets of the bottom row lowest, so that
# risers from the two rows pass each other. nets in braces share a track, apart along it.
# the stacks' nets run on wide tracks and risers with at least two cuts a via. a dash
# leaves a track empty: the first node's wiring sets zx, so it keeps its neighbours apart.
set tracks {
    {deg1 rdeg} {deg2 rbottom} {load2 xdeg} {load1 zdeg} xbottom zbottom IBA branchdeg
    pcascdeg rsdeg IBB ncasc ocasc mirror {XS X} Z {tail s6} {Y s8} xtop ztop fold1
    fold2 pcasc2 - first - pcasc pbias {pcascsource d6r} {pdiode s6r} VSS
}
set heavy {s6 s8 xdeg zdeg xtop ztop xbottom zbottom X Z}
set ports {Y left XS left IBA left IBB left X right Z right}

set generator {
    nfet sky130_fd_pr__nfet_01v8
    pfet sky130_fd_pr__pfet_01v8
    pfet_lvt sky130_fd_pr__pfet_01v8_lvt
    nvt  sky130_fd_pr__nfet_03v3_nvt
    mim  sky130_fd_pr__cap_mim_m3_1
}
# gate bar offset from the diffusion edge, and how far a generated cell reaches past its ring
set gate_offset {nfet 0.275 nvt 0.275 pfet 0.32 pfet_lvt 0.32}
set margin {nfet 0.265 pfet 0.265 pfet_lvt 0.265 nvt 0 res 0.265 mim 0 array 0.265}
set strap_width 2.0
set rail_width 4.0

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

# metal1 to metal3 at a point; a via of 0.8 um holds four cuts
proc stack {x y {size 0.28}} {
    centered metal1 $x $y $size [expr {$size + 0.06}]
    centered metal2 $x $y [expr {$size + 0.1}] [expr {$size + 0.04}]
    centered metal3 $x $y [expr {$size + 0.12}] [expr {$size + 0.12}]
    cut via1 $x $y $size
    cut via2 $x $y $size
}

proc wire_width {name} {
    expr {$name in $::heavy ? 1.0 : 0.4}
}

# instances
load ccii
units microns
set drawn 0
proc generate {instance type cell parameters} {
    # a copy may not land on another copy, so each is drawn at its own spot first
    incr ::drawn
    box [expr {$::drawn * 100}]um -500um [expr {$::drawn * 100}]um -500um
    magic::gencell sky130::$cell $instance {*}$parameters
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    set edge [dict get $::margin $type]
    set ::half_x($instance) [expr {($x2 - $x1) / 2.0 - $edge}]
    set ::half_y($instance) [expr {($y2 - $y1) / 2.0 - $edge}]
    set ::center_x($instance) [expr {($x1 + $x2) / 2.0}]
    set ::center_y($instance) [expr {($y1 + $y2) / 2.0}]
    select clear
}

foreach {name type w l nf count nets} $devices {
    if {$type eq "dummy"} {
        set copy $w
        set type $device_type($copy)
        set l $device_length($copy)
        set w [expr {$device_finger($copy) * $nf}]
    }
    set device_type($name) $type
    set device_length($name) $l
    set device_width($name) $w
    set series($name) $nf
    set parts($name) $count
    set device_nets($name) $nets
    set device_finger($name) [expr {$type in {res mim} ? $w : $w / double($nf)}]
    if {$name in $strip_owner} continue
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
        generate $instance $type $cell $parameters
    }
}

# strip array, one generated cell with a strip per unit and one ring
set strip_count [llength $strip_owner]
set first [lindex $strip_owner 1]
foreach owner $strip_owner {
    if {$owner eq "dummy"} continue
    if {$device_width($owner) != $device_width($first) || $device_length($owner) != $device_length($first)} {
        error "$owner differs from $first in its strips"
    }
}
set strip_width $device_width($first)
set strip_pitch [expr {$strip_width + 0.48}]
set kind(strips) array
set net(strips) VSS
set code [string map {. p} [format %.2f $strip_width]]
generate strips array sky130_fd_pr__res_high_po_$code \
    [list l [format %.2f $device_length($first)] nx $strip_count viagb 100]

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

# strip ends
# a resistor of single strips joins each strip's top to its first net and its bottom to
# its second. a chain in series turns at alternate ends, bottom first, and its inner
# nodes are named after it. runs of one net along an end make one bar.
proc strip_x {index} {
    expr {$::center_x(strips) + ($index - ($::strip_count - 1) / 2.0) * $::strip_pitch}
}
set index 0
foreach owner $strip_owner {
    lappend strip_index($owner) $index
    incr index
}
foreach owner [array names strip_index] {
    if {$owner eq "dummy"} {
        foreach i $strip_index($owner) {
            set end_net(top,$i) VSS
            set end_net(bottom,$i) VSS
        }
        continue
    }
    lassign $device_nets($owner) a b
    if {$series($owner) == 1} {
        foreach i $strip_index($owner) {
            set end_net(top,$i) $a
            set end_net(bottom,$i) $b
        }
        continue
    }
    if {$parts($owner) > 1} {error "$owner has strips both in series and in parallel"}
    set entry top
    set node $a
    set k 0
    foreach i $strip_index($owner) {
        set exit [expr {$entry eq "top" ? "bottom" : "top"}]
        set end_net($entry,$i) $node
        set node [expr {$k == $series($owner) - 1 ? $b : "$owner.$k"}]
        set end_net($exit,$i) $node
        set entry $exit
        incr k
    }
}
set bars {}
foreach end {top bottom} {
    set start 0
    for {set i 1} {$i <= $strip_count} {incr i} {
        if {$i == $strip_count || $end_net($end,$i) ne $end_net($end,$start)} {
            lappend bars [list $end $end_net($end,$start) $start [expr {$i - 1}]]
            set start $i
        }
    }
}
set pad_offset [expr {$half_y(strips) - 1.6475}]
set pad_y(top) [expr {$center_y(strips) + $pad_offset}]
set pad_y(bottom) [expr {$center_y(strips) - $pad_offset}]

# the top row keeps clear of the vdd straps, which rise from the array to the top rail
set keepout {}
foreach bar $bars {
    lassign $bar end name first last
    if {$name ne "VDD"} continue
    set middle [expr {([strip_x $first] + [strip_x $last]) / 2.0}]
    lappend keepout [list [expr {$middle - $strap_width / 2.0 - $gap}] [expr {$middle + $strap_width / 2.0 + $gap}]]
}
proc clear_of {x width} {
    foreach span $::keepout {
        lassign $span low high
        if {$x < $high && $low < $x + $width} {set x [expr {$high + $::gap}]}
    }
    return $x
}

# channel height from the tracks' widths
set edge 1.2
foreach names $tracks {
    set width 0.4
    if {$names eq "-"} {
        set edge [expr {$edge + $width + 0.3}]
        continue
    }
    foreach name $names {set width [expr {max($width, [wire_width $name])}]}
    foreach name $names {
        set track($name) [expr {$edge + $width / 2.0}]
        set track_width($name) $width
        set sharing($name) $names
    }
    set edge [expr {$edge + $width + 0.3}]
}
set channel [expr {$edge + 0.8}]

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
        after {set x [clear_of [expr {$x - $gap + $reference}] $width]}
        center {
            lassign $reference first second
            set x [expr {($center_x($first) + $center_x($second) - $width) / 2.0}]
        }
    }
    if {[info exists group_end] && $x < $group_end + $gap} {
        error "top group [lindex $members 0] overlaps the group before it"
    }
    if {[clear_of $x $width] != $x} {
        error "top group [lindex $members 0] lies on a supply strap"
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

set rail_low 0.0
set rail_high $channel
foreach instance [array names kind] {
    set low [expr {$center_y($instance) - $half_y($instance)}]
    set high [expr {$center_y($instance) + $half_y($instance)}]
    set rail_low [expr {min($rail_low, $low - 0.8)}]
    set rail_high [expr {max($rail_high, $high + 0.8)}]
}

# pins
# each pin lists its riser positions in order of preference, the y where its riser
# starts, and how its own metal reaches the chosen position
proc supply {instance name} {
    expr {($name eq "VSS" && $::row($instance) eq "bottom") || ($name eq "VDD" && $::row($instance) eq "top")}
}

set pins {}
foreach instance [array names kind] {
    set type $kind($instance)
    set cx $center_x($instance)
    set cy $center_y($instance)
    set toward [expr {$row($instance) eq "bottom" ? 1.0 : -1.0}]
    if {$type eq "array"} continue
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
    # source and drain straps, the near one toward the channel. a stack device's straps
    # are taller, for two cuts on every stripe's via
    set wide [expr {$drain in $heavy || $source in $heavy}]
    if {$wide} {
        set near 0.6
        set far 1.6
    } else {
        set near [expr {max(0.25, min(0.45, $fw / 4.0))}]
        set far [expr {$near + max(0.5, min(0.7, $fw / 2.0))}]
    }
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
    # a single finger has both terminals at one height, so each reaches out on its own side
    if {$count == 1} {
        set outside [list $after $before]
    } else {
        set outside [list [concat $before $after] [concat $before $after]]
    }
    foreach terminal {d s} name [list $drain $source] positions [list $odd $even] outside $outside {
        set y [expr {$terminal eq "d" ? $near_y : $far_y}]
        set strap($instance,$terminal) [list $y $positions $wide]
        lappend pins [list $instance $terminal $name [concat $positions $outside] $y [list strap $wide]]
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
proc clash {x y1 y2 name width} {
    foreach riser $::risers {
        lassign $riser other_x other_y1 other_y2 other other_width
        set apart [expr {abs($other_x - $x)}]
        if {$apart < 0.001 && $other eq $name} continue
        if {$apart < ($width + $other_width) / 2.0 + 0.299 && $y1 < $other_y2 + 0.3 && $other_y1 < $y2 + 0.3} {
            set ::blocker $riser
            return 1
        }
    }
    return 0
}

# strip array wiring
# metal1 bars join runs of pads. supply bars get a strap of metal3 straight to their
# rail, chains whose strips lie apart meet on metal2 lanes under the array, inner ones
# nearest, and the other bars rise to their tracks. the ring meets the dummies' straps.
set pad_half [expr {($strip_width - 0.04) / 2.0}]
foreach bar $bars {
    lassign $bar end name first last
    set y $pad_y($end)
    set low [expr {[strip_x $first] - $pad_half}]
    set high [expr {[strip_x $last] + $pad_half}]
    set middle [expr {($low + $high) / 2.0}]
    if {$last > $first} {rect metal1 $low [expr {$y - 1.0}] $high [expr {$y + 1.0}]}
    if {[string first . $name] >= 0} {
        lappend node_bars($name) [list $end $first $last]
        continue
    }
    if {$name in {VDD VSS}} {
        set rail [expr {$name eq "VDD" ? $rail_high + 1.0 : $rail_low - 1.0}]
        set from [expr {$name eq "VDD" ? $y - 0.5 : $y + 0.5}]
        set via [expr {$strap_width - 0.2}]
        centered metal2 $middle $y [expr {$via + 0.1}] 0.9
        cut via1 $middle $y [list $via 0.8]
        cut via2 $middle $y [list $via 0.8]
        rect metal3 [expr {$middle - $strap_width / 2.0}] $from [expr {$middle + $strap_width / 2.0}] $rail
        lappend risers [list $middle [expr {min($from, $rail)}] [expr {max($from, $rail)}] $name $strap_width]
        continue
    }
    set choices [list $middle [expr {$middle - 0.8}] [expr {$middle + 0.8}]]
    lappend pins [list strips $end$first $name $choices $y pad]
}
set ring_y [expr {$center_y(strips) - $half_y(strips)}]
foreach i [list 0 [expr {$strip_count - 1}]] {stack [strip_x $i] $ring_y}
set lanes {}
foreach name [array names node_bars] {
    if {[llength $node_bars($name)] == 1} continue
    lassign $node_bars($name) one two
    if {[lindex $one 0] ne "bottom" || [lindex $two 0] ne "bottom"} {
        error "$name: strips apart may only meet under the array"
    }
    lappend lanes [list [expr {[lindex $two 1] - [lindex $one 2]}] [lindex $one 1] [lindex $two 1]]
}
set lane 0
foreach entry [lsort -integer -index 0 $lanes] {
    lassign $entry span from to
    set lane_y [expr {$ring_y - 1.05 - $lane * 1.8}]
    foreach i [list $from $to] {
        set x [strip_x $i]
        centered metal2 $x $pad_y(bottom) [expr {$strap_width - 0.1}] 0.9
        cut via1 $x $pad_y(bottom) [list [expr {$strap_width - 0.2}] 0.8]
        rect metal2 [expr {$x - 0.75}] $pad_y(bottom) [expr {$x + 0.75}] $lane_y
    }
    rect metal2 [expr {[strip_x $from] - 0.75}] [expr {$lane_y - 0.75}] [expr {[strip_x $to] + 0.75}] [expr {$lane_y + 0.75}]
    incr lane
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
    set width [wire_width $name]
    set y1 [expr {min($y, $end) - 0.2}]
    set y2 [expr {max($y, $end) + 0.2}]
    set chosen ""
    foreach x $choices {
        if {![clash $x $y1 $y2 $name $width]} {
            set chosen $x
            break
        }
    }
    if {$chosen eq ""} {
        error "no riser position for $instance $terminal ($name) among $choices, last blocked by $::blocker"
    }
    lappend risers [list $chosen $y1 $y2 $name $width]
    lappend placed [list $instance $terminal $name $chosen $y $end $how]
}

# straps and gate bars
foreach key [array names strap] {
    lassign [split $key ,] instance terminal
    lassign $strap($key) y positions wide
    set low [lindex $positions 0]
    set high [lindex $positions end]
    foreach pin $placed {
        lassign $pin other other_terminal name x
        if {$other eq $instance && $other_terminal eq $terminal} {
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
        }
    }
    set height [expr {$wide ? 0.7 : 0.32}]
    set via [expr {$wide ? 0.66 : 0.28}]
    rect metal2 [expr {$low - 0.19}] [expr {$y - $height / 2.0}] [expr {$high + 0.19}] [expr {$y + $height / 2.0}]
    foreach x $positions {
        centered metal1 $x $y 0.28 [expr {$via + 0.06}]
        cut via1 $x $y [list 0.28 $via]
    }
}

# risers, their stacks and the channel
foreach pin $placed {
    lassign $pin instance terminal name x y end how
    set type [lindex $how 0]
    set width [wire_width $name]
    set via [expr {$width - 0.2}]
    switch $type {
        strap {
            if {[lindex $how 1]} {
                centered metal2 $x $y [expr {$via + 0.1}] 0.7
                cut via2 $x $y [list $via 0.28]
            } else {
                centered metal2 $x $y 0.38 0.32
                cut via2 $x $y 0.28
            }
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
        pad {
            stack $x $y [expr {max(0.28, $via)}]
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
    rect metal3 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
    if {[info exists track($name)] && $end == $track($name)} {
        cut via3 $x $end [expr {$width - 0.08}]
        lappend reach($name) $x
    }
}

# cell edges, supply rails and the links from the channel's supply tracks to the rails
set left_edge -4.0
set right_edge 0.0
foreach instance [array names kind] {
    set right_edge [expr {max($right_edge, $center_x($instance) + $half_x($instance) + 3.0)}]
}
rect metal3 $left_edge [expr {$rail_low - 0.5 - $rail_width}] $right_edge [expr {$rail_low - 0.5}]
rect metal3 $left_edge [expr {$rail_high + 0.5}] $right_edge [expr {$rail_high + 0.5 + $rail_width}]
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
    set half [expr {$track_width($name) / 2.0}]
    rect metal4 [expr {$low - $half}] [expr {$track($name) - $half}] [expr {$high + $half}] [expr {$track($name) + $half}]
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
edge_port VDD metal3 [expr {$left_edge + 0.3}] [expr {$rail_high + 0.5 + $rail_width / 2.0}]
edge_port VSS metal3 [expr {$left_edge + 0.3}] [expr {$rail_low - 0.5 - $rail_width / 2.0}]
foreach {name side} $ports {
    set x [expr {$side eq "left" ? $left_edge + 0.2 : $right_edge - 0.2}]
    edge_port $name metal4 $x $track($name)
}

select top cell
file mkdir build/layout
gds write build/layout/ccii.gds
quit -noprompt
