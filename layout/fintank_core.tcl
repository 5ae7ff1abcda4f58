# HELPERS
# coordinates are in um with the transformer edge at y = 0; each winding is drawn about its own
# axis, which sits at x = ox of the core
set ox 0.0
proc f {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$x1+$::ox}]
    set x2 [expr {$x2+$::ox}]
    box [f [expr {min($x1,$x2)}]]um [f [expr {min($y1,$y2)}]]um [f [expr {max($x1,$x2)}]]um [f [expr {max($y1,$y2)}]]um
    paint $layer
}

proc via {layer cx cy width height} {
    rect $layer [expr {$cx-$width/2.0}] [expr {$cy-$height/2.0}] [expr {$cx+$width/2.0}] [expr {$cy+$height/2.0}]
}

# vias from metal FROM up to metal TO, stacked at one spot
proc stack {cx cy from to {size 0.5}} {
    set cuts {1 via1 2 via2 3 via3}
    set height [expr {max($size, 0.6)}]
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 4} {
            via via4 $cx $cy 1.6 1.6
        } else {
            if {$level == 1} { via metal1 $cx $cy [expr {$size+0.06}] [expr {$height+0.06}] }
            via [dict get $cuts $level] $cx $cy $size $height
        }
    }
}

# via 1 with the metal 1 margin that a narrow strip lacks
proc via1 {x1 y1 x2 y2 {mx 0.035} {my 0.06}} {
    rect metal1 [expr {$x1-$mx}] [expr {$y1-$my}] [expr {$x2+$mx}] [expr {$y2+$my}]
    rect via1 $x1 $y1 $x2 $y2
}

# substrate tap of diffusion, local interconnect and metal 1
proc tap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    foreach {layer inset} {locali 0.04 psubdiffcont 0.12 viali 0.12 metal1 0.06} {
        rect $layer [expr {$x1+$inset}] [expr {$y1+$inset}] [expr {$x2-$inset}] [expr {$y2-$inset}]
    }
}

# one generated device, centred at (cx, cy), mirrored left to right with flip 1
proc device {name generator cx cy flip args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set bounds [box values]
    set width [expr {([lindex $bounds 2]-[lindex $bounds 0])*0.005}]
    set height [expr {([lindex $bounds 3]-[lindex $bounds 1])*0.005}]
    move to [f [expr {$cx+$::ox-$width/2.0}]]um [f [expr {$cy-$height/2.0}]]um
    if {$flip} { sideways }
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# substrate ring of tap, local interconnect and metal 1, outer edges given
proc ring {x1 y1 x2 y2} {
    foreach {layer inset width} {psubdiff 0 0.41 locali 0.04 0.33 psubdiffcont 0.12 0.17 viali 0.12 0.17 metal1 0.06 0.29} {
        set a [expr {$inset+$width}]
        rect $layer [expr {$x1+$inset}] [expr {$y1+$inset}] [expr {$x2-$inset}] [expr {$y1+$a}]
        rect $layer [expr {$x1+$inset}] [expr {$y2-$a}] [expr {$x2-$inset}] [expr {$y2-$inset}]
        rect $layer [expr {$x1+$inset}] [expr {$y1+$inset}] [expr {$x1+$a}] [expr {$y2-$inset}]
        rect $layer [expr {$x2-$a}] [expr {$y1+$inset}] [expr {$x2-$inset}] [expr {$y2-$inset}]
    }
}

# via 1 on every second source or drain strip of a device centred at cx, from strip FIRST
proc strips {cx fingers pitch first y1 y2} {
    for {set k $first} {$k <= $fingers} {incr k 2} {
        set x [expr {$cx+($k-$fingers/2.0)*$pitch}]
        via1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
    }
}

# device sizes are those of ip/fintank_core.spice, which LVS holds this drawing to
load fintank_core -silent
drc off
snap internal

# FLOORPLAN
# the windings sit side by side, primary left and secondary right, each mirrored about its own axis
set axis(primary) -87.0
set axis(secondary) 72.0
set pinedge 4.6             ;# inner edge of each winding's pins and metal 5 sheets
set pinwidth 12.0
set ytop 0.0
set yvaractor -8.2
set yfixed {-12.5 -27.5}
set ybank -40.0
set ypair -99.0
set ytail -103.5            ;# tail centre, beneath the pair in the same ring
set ysheet -98.0            ;# lower end of the metal 5 sheets, below the pairs' drain exits
set ytrack -109.0           ;# first horizontal control track
set yvss -119.0             ;# upper edge of the VSS bus
set ybias -146.0
set ybottom -173.0
set xvtune -9.6

# fixed capacitance across each winding, two MIMs of this side in anti-parallel, trimmed with the
# schematic's (ip/fintank_core.spice)
set fixedside(primary) 10.75
set fixedside(secondary) 12.24

# control lines on metal 4, 0.8 um apart about each axis and about x = 0
set column {VBP -4.0 D3 -3.2 D2 -2.4 D1 -1.6 D0 -0.8 VSS 0.0 bias0 0.8 bias1 1.6 bias2 2.4 bias3 3.2 VBS 4.0}
proc column {net} { global column; return [dict get $column $net] }
set tracks {VBP VBS D3 D2 D1 D0 bias3 bias2 bias1 bias0}
proc track {net} { global tracks ytrack; return [expr {$ytrack-0.9*[lsearch $tracks $net]}] }

# VARACTORS
# each side in its own n-well, whose tap ring is the body and sits on the tank node with the channel,
# inside a substrate ring. The upper gate bar lies under the VTUNE strap along its whole length, and
# the lower one reaches the strap through metal 2 at both ends
proc varactor {name cx fingers} {
    global yvaractor
    set cy $yvaractor
    device $name sky130_fd_pr__pfet_01v8 $cx $cy 0 w 5 l 0.25 nf $fingers guard 1 viagl 100 viagr 100
    set half [expr {$fingers*0.27}]
    set outline [expr {$fingers*0.27+0.835}]
    # channel and body
    rect metal2 [expr {$cx-$half-0.9}] [expr {$cy-2.0}] [expr {$cx+$half+0.9}] [expr {$cy+2.0}]
    rect metal3 [expr {$cx-$half}] [expr {$cy-2.0}] [expr {$cx+$half}] [expr {$cy+2.0}]
    strips $cx $fingers 0.54 0 [expr {$cy-1.9}] [expr {$cy+1.9}]
    strips $cx $fingers 0.54 1 [expr {$cy-1.9}] [expr {$cy+1.9}]
    foreach side {-1 1} {
        set x [expr {$cx+$side*($half+0.575)}]
        via1 [expr {$x-0.13}] [expr {$cy-1.9}] [expr {$x+0.13}] [expr {$cy+1.9}]
    }
    for {set x [expr {$cx-$half+1.0}]} {$x < $cx+$half-0.5} {set x [expr {$x+2.0}]} {
        rect via2 [expr {$x-0.3}] [expr {$cy-1.8}] [expr {$x+0.3}] [expr {$cy+1.8}]
    }
    rect metal4 [expr {$cx-6.0}] [expr {$cy-1.8}] [expr {$cx+6.0}] [expr {$cy+1.8}]
    rect via3 [expr {$cx-5.8}] [expr {$cy-1.6}] [expr {$cx+5.8}] [expr {$cy+1.6}]
    rect via4 [expr {$cx-5.6}] [expr {$cy-1.4}] [expr {$cx+5.6}] [expr {$cy+1.4}]
    # gates, contacted alternately above and below the channel
    foreach side {-1 1} {
        set y [expr {$cy+$side*2.82}]
        rect metal1 [expr {$cx-$half}] [expr {$y-0.115}] [expr {$cx+$half}] [expr {$y+0.115}]
        rect metal2 [expr {$cx-$half-3.2}] [expr {$y-$side*0.2}] [expr {$cx+$half+3.2}] [expr {$y+$side*1.58}]
        for {set x [expr {$cx-$half+0.4}]} {$x < $cx+$half} {set x [expr {$x+1.5}]} {
            via1 [expr {$x-0.3}] [expr {$y-0.13}] [expr {$x+0.3}] [expr {$y+0.13}] 0.06 0.0
        }
    }
    rect via2 [expr {$cx-$half}] [expr {$cy+3.7}] [expr {$cx+$half}] [expr {$cy+4.3}]
    foreach side {-1 1} {
        set x1 [expr {$cx+$side*($half+1.2)}]
        set x2 [expr {$cx+$side*($half+3.2)}]
        rect metal2 $x1 [expr {$cy-4.2}] $x2 [expr {$cy+7.8}]
        rect via2 $x1 [expr {$cy+3.7}] $x2 [expr {$cy+7.6}]
    }
    ring [expr {$cx-$outline-0.91}] [expr {$cy-4.51}] [expr {$cx+$outline+0.91}] [expr {$cy+4.51}]
}

# PAIRS AND TAILS
# ABBA halves of 8 fingers with a dummy at each end, the tail beneath, all in one substrate ring;
# A drains on DP and is gated by DN, B the other way
proc pair {tag yc tailbias} {
    global ytail
    set yp [expr {$yc+3.5}]
    set yt $ytail
    set halves {A -6.9 B -2.3 B 2.3 A 6.9}
    set index 0
    foreach {role cx} $halves {
        device x${tag}$index sky130_fd_pr__nfet_01v8 $cx $yp 0 w 5 l 0.15 nf 8 guard 0
        incr index
        # sources on the tail bar, drains on their own bars
        strips $cx 8 0.48 0 [expr {$yp-2.3}] [expr {$yp-0.6}]
        if {$role == "A"} {
            strips $cx 8 0.48 1 [expr {$yp+1.3}] [expr {$yp+2.36}]
            set gate [expr {$yp+0.42}]
        } else {
            strips $cx 8 0.48 1 [expr {$yp-0.11}] [expr {$yp+0.95}]
            set gate [expr {$yp+1.83}]
        }
        # gate bars above and below, tied through metal 4 to the other side's drain bar
        foreach side {-1 1} {
            set y [expr {$yp+$side*2.88}]
            rect metal1 [expr {$cx-1.9}] [expr {$y-0.22}] [expr {$cx+1.9}] [expr {$y+0.22}]
            rect metal2 [expr {$cx-0.7}] [expr {$y-0.26}] [expr {$cx+0.3}] [expr {$y+0.26}]
            via via1 [expr {$cx-0.45}] $y 0.26 0.26
            via via2 $cx $y 0.4 0.4
            via via3 $cx $y 0.4 0.4
            rect metal3 [expr {$cx-0.3}] [expr {$y-0.25}] [expr {$cx+0.3}] [expr {$y+0.25}]
        }
        rect metal4 [expr {$cx-0.2}] [expr {$yp-3.08}] [expr {$cx+0.2}] [expr {$yp+3.08}]
        via via2 $cx $gate 0.4 0.4
        via via3 $cx $gate 0.4 0.4
    }
    # dummies, every terminal on the ring
    foreach cx {-10.06 10.06} {
        device x${tag}dummy[expr {$cx > 0}] sky130_fd_pr__nfet_01v8 $cx $yp 0 w 5 l 0.15 nf 2 guard 0
        rect metal1 [expr {$cx-0.63}] [expr {$yp-3.0}] [expr {$cx+0.63}] [expr {$yp+3.0}]
        rect metal1 [expr {$cx > 0 ? $cx : -14.4}] [expr {$yp-0.5}] [expr {$cx > 0 ? 14.4 : $cx}] [expr {$yp+0.5}]
    }
    # drain bars, alike and mirrored, on metal 2 and 3 with via 2 along them, out to via arrays
    # beyond the ring
    rect metal2 -16.6 [expr {$yp+1.2}] 9.0 [expr {$yp+2.46}]
    rect metal2 -9.0 [expr {$yp-0.21}] 16.6 [expr {$yp+1.05}]
    rect metal3 -16.6 [expr {$yp+1.2}] 9.0 [expr {$yp+2.3}]
    rect metal3 -9.0 [expr {$yp-0.21}] 16.6 [expr {$yp+0.9}]
    rect via2 -16.4 [expr {$yp+1.25}] 8.8 [expr {$yp+2.25}]
    rect via2 -8.8 [expr {$yp-0.16}] 16.4 [expr {$yp+0.85}]
    rect metal2 -9.0 [expr {$yp-2.4}] 9.0 [expr {$yp-0.4}]
    foreach {side y1 y2} [list -1 [expr {$yp+1.2}] [expr {$yp+2.46}] 1 [expr {$yp-0.21}] [expr {$yp+1.05}]] {
        set ym [expr {($y1+$y2)/2.0}]
        rect via2 [expr {$side*13.4}] $y1 [expr {$side*16.4}] $y2
        rect via3 [expr {$side*13.4}] $y1 [expr {$side*16.4}] $y2
        rect metal4 [expr {$side*12.9}] [expr {$ym-2.0}] [expr {$side*16.9}] [expr {$ym+2.0}]
        rect via4 [expr {$side*13.1}] [expr {$ym-1.8}] [expr {$side*16.7}] [expr {$ym+1.8}]
    }
    # tail: drains up to the pair's sources, sources to the ring, gate to its bias line
    device x${tag}tail sky130_fd_pr__nfet_01v8 0 $yt 0 w 6 l 0.75 nf 24 guard 0
    strips 0 24 1.04 1 [expr {$yt+0.3}] [expr {$yt+2.7}]
    strips 0 24 1.04 0 [expr {$yt-2.7}] [expr {$yt-0.3}]
    rect metal2 -11.8 [expr {$yt+0.2}] 11.8 [expr {$yt+2.8}]
    rect metal2 -14.5 [expr {$yt-2.8}] 14.5 [expr {$yt-0.2}]
    foreach side {-1 1} { via1 [expr {$side*14.395-0.13}] [expr {$yt-2.7}] [expr {$side*14.395+0.13}] [expr {$yt-0.3}] }
    # the tail's current leaves on metal 2 and 3 in parallel into both VSS straps
    rect metal3 -12.6 [expr {$yt-2.7}] 12.6 [expr {$yt-0.2}]
    rect via2 -12.4 [expr {$yt-2.6}] 12.4 [expr {$yt-0.3}]
    foreach side {-1 1} { rect via3 [expr {$side*4.8}] [expr {$yt-2.6}] [expr {$side*7.0}] [expr {$yt-0.3}] }
    rect metal1 -12.6 [expr {$yt-3.6}] 12.6 [expr {$yt-3.16}]
    foreach cx {-8.6 -4.6 0.0 4.6 8.6} {
        rect metal3 [expr {$cx-0.7}] [expr {$yt+0.2}] [expr {$cx+0.7}] [expr {$yp-0.55}]
        rect via2 [expr {$cx-0.6}] [expr {$yt+0.25}] [expr {$cx+0.6}] [expr {$yt+2.75}]
        rect via2 [expr {$cx-0.6}] [expr {$yp-2.35}] [expr {$cx+0.6}] [expr {$yp-0.6}]
    }
    set xbias [column $tailbias]
    via1 [expr {$xbias-0.13}] [expr {$yt-3.51}] [expr {$xbias+0.13}] [expr {$yt-3.25}] 0.06 0.0
    stack $xbias [expr {$yt-3.38}] 2 4 0.44
    rect metal4 [expr {$xbias-0.2}] [expr {$yt-3.6}] [expr {$xbias+0.2}] [expr {$yt-3.16}]
    ring -14.6 [expr {$yt-4.3}] 14.6 [expr {$yp+3.7}]
    stack 0 [expr {$yp+3.7-0.205}] 1 4 0.4
}

# BANKS
# one MIM unit drawn and mirrored about the axis, bit rows 12 um apart, switch and feeds on the axis
proc bank {tag unit pitch finger} {
    global ybank
    set y0 $ybank
    set plate [expr {$unit/2.0+0.93}]
    set first [expr {7.6+$plate}]
    set rows {3 0 2 1 1 2 0 3}
    foreach {bit row} $rows {
        set yr [expr {$y0-12.0*$row}]
        set units [expr {1 << $bit}]
        set fingers [expr {2*$units}]
        for {set i 0} {$i < $units} {incr i} {
            foreach side {-1 1} {
                set cx [expr {$side*($first+$i*$pitch)}]
                device x${tag}u${bit}_${i}_[expr {$side > 0}] sky130_fd_pr__cap_mim_m3_1 $cx $yr [expr {$side > 0}] w $unit l $unit
                set xc [expr {$cx+$side*0.73}]
                rect metal4 [expr {$xc-1.4}] [expr {$yr+$unit/2.0-1.0}] [expr {$xc+1.4}] [expr {$yr+$unit/2.0+1.9}]
                via via4 $xc [expr {$yr+$unit/2.0+1.0}] 1.6 1.6
            }
        }
        # switch: even strips on the a side, odd strips on the b side
        device x${tag}s$bit sky130_fd_pr__nfet_01v8 0 $yr 0 w $finger l 0.15 nf $fingers guard 0
        set half [expr {$fingers*0.24}]
        strips 0 $fingers 0.48 0 [expr {$yr+0.35}] [expr {$yr+1.9}]
        strips 0 $fingers 0.48 1 [expr {$yr-1.9}] [expr {$yr-0.35}]
        rect metal2 -7.4 [expr {$yr+0.3}] [expr {$half+0.35}] [expr {$yr+1.92}]
        rect metal2 [expr {-$half-0.35}] [expr {$yr-1.92}] 7.4 [expr {$yr-0.3}]
        # switch nodes out to the bottom plates on metal 3 over each bar, with via 2 all along it
        rect metal3 -7.7 [expr {$yr+0.3}] [expr {$half+0.35}] [expr {$yr+1.75}]
        rect metal3 [expr {-$half-0.35}] [expr {$yr-1.75}] 7.7 [expr {$yr-0.3}]
        rect via2 -7.3 [expr {$yr+0.35}] [expr {$half+0.2}] [expr {$yr+1.7}]
        rect via2 [expr {-$half-0.2}] [expr {$yr-1.7}] 7.3 [expr {$yr-0.35}]
        # gate bars joined at the left end, and the code bit from its line
        set join [expr {-$half-0.6}]
        set pad [expr {$finger/2.0+0.16}]
        foreach side {-1 1} {
            set y1 [expr {$yr+$side*$pad}]
            set y2 [expr {$yr+$side*($pad+0.44)}]
            rect metal1 [expr {$join-0.15}] $y1 [expr {$half+0.3}] $y2
        }
        rect metal1 [expr {$join-0.15}] [expr {$yr-$pad-0.44}] [expr {$join+0.15}] [expr {$yr+$pad+0.44}]
        set xbit [column D$bit]
        via1 [expr {$xbit-0.13}] [expr {$yr+$pad+0.09}] [expr {$xbit+0.13}] [expr {$yr+$pad+0.35}] 0.06 0.0
        stack $xbit [expr {$yr+$pad+0.22}] 2 4 0.44
        # feeds from each switch node to the bit's bias line
        foreach side {-1 1} {
            set x [expr {$side*6.0}]
            device x${tag}r${bit}_[expr {$side > 0}] sky130_fd_pr__res_high_po_0p35 $x $yr 0 l 7 guard 0
            via1 [expr {$x-0.13}] [expr {$yr+3.7}] [expr {$x+0.13}] [expr {$yr+5.3}]
            via1 [expr {$x-0.13}] [expr {$yr-4.63}] [expr {$x+0.13}] [expr {$yr-4.37}]
            if {$side < 0} {
                rect metal2 [expr {$x-0.2}] [expr {$yr+0.3}] [expr {$x+0.2}] [expr {$yr+5.4}]
            } else {
                rect metal2 [expr {$x-0.2}] [expr {$yr-1.6}] [expr {$x+0.2}] [expr {$yr+5.4}]
            }
        }
        rect metal2 -6.2 [expr {$yr-4.75}] 6.2 [expr {$yr-4.25}]
        stack [column bias$bit] [expr {$yr-4.5}] 2 4 0.44
        tap -1.5 [expr {$yr-3.75}] 1.5 [expr {$yr-3.25}]
        stack 0 [expr {$yr-3.5}] 1 4 0.5
    }
}

# FIXED CAPACITANCE
# the P-side MIM in the upper row and the N-side MIM in the lower, each with its top plate into its
# own sheet and its bottom plate carried across the axis on metal 3 into the other sheet
proc fixed {tag unit} {
    global yfixed pinedge
    set outline [expr {$unit+1.86}]
    foreach side {-1 1} y $yfixed number {1 2} {
        set cx [expr {$side*($outline/2.0+0.5)}]
        device xcf${tag}$number sky130_fd_pr__cap_mim_m3_1 $cx $y [expr {$side > 0}] w $unit l $unit
        set xc [expr {$cx+$side*0.73}]
        set top [expr {$y+$unit/2.0}]
        rect metal4 [expr {$xc-$unit/2.0}] [expr {$top-1.0}] [expr {$xc+$unit/2.0}] [expr {$top+2.0}]
        set inner [expr {-$side*min($unit/2.0-0.2, $side*$xc-$pinedge-0.4)}]
        rect via4 [expr {$xc+$side*($unit/2.0-0.2)}] [expr {$top+0.3}] [expr {$xc+$inner}] [expr {$top+1.9}]
        set y1 [expr {$y-$unit/2.0}]
        set y2 [expr {$y+$unit/2.0}]
        rect metal3 [expr {$side*1.5}] $y1 [expr {-$side*12.5}] $y2
        rect metal4 [expr {-$side*5.5}] $y1 [expr {-$side*12.5}] $y2
        rect via3 [expr {-$side*5.7}] [expr {$y1+0.2}] [expr {-$side*12.3}] [expr {$y2-0.2}]
        rect via4 [expr {-$side*5.7}] [expr {$y1+0.3}] [expr {-$side*12.3}] [expr {$y2-0.3}]
    }
}

# WINDINGS
proc winding {tag P N fingers unit pitch finger tailbias} {
    global axis pinedge pinwidth ytop ysheet ypair ytail ybank yvss fixedside
    set ::ox $axis($tag)
    set edge [dict get {primary 74.8 secondary 78.8} $tag]
    foreach {net side} [list $P -1 $N 1] {
        rect metal5 [expr {$side*$pinedge}] $ysheet [expr {$side*$edge}] $ytop
        pin $net metal5 [expr {$side*$pinedge}] [expr {$ytop-2.0}] [expr {$side*($pinedge+$pinwidth)}] $ytop
    }
    set offset [expr {$pinedge+$pinwidth+3.8+$fingers*0.27+0.835}]
    varactor xv[string index $tag 0]1 [expr {-$offset}] $fingers
    varactor xv[string index $tag 0]2 $offset $fingers
    fixed [string index $tag 0] $fixedside($tag)
    bank $tag $unit $pitch $finger
    pair [string index $tag 0] $ypair $tailbias

    # tail gate line from its track
    set yt $ytail
    set x [column $tailbias]
    rect metal4 [expr {$x-0.2}] [track $tailbias] [expr {$x+0.2}] [expr {$yt-3.16}]
    stack $x [track $tailbias] 3 4 0.4

    # code and bias lines from the tracks up beside the pair, across above it on metal 3, and up
    # through every bank row; the pair's gate ties take metal 4 over the pair
    foreach net {D3 D2 D1 D0 bias0 bias1 bias2 bias3} outside {-19.6 -20.4 -21.2 -22.0 19.6 20.4 21.2 22.0} jog {0 1 2 3 4 5 6 7} {
        set y [expr {$ypair+16.0-0.9*$jog}]
        set x [column $net]
        set top [expr {[string match D* $net] ? $ybank+2.6 : $ybank-4.5}]
        rect metal4 [expr {$outside-0.2}] [track $net] [expr {$outside+0.2}] $y
        stack $outside [track $net] 3 4 0.4
        stack $outside $y 3 4 0.4
        rect metal3 $outside [expr {$y-0.2}] $x [expr {$y+0.2}]
        stack $x $y 3 4 0.4
        rect metal4 [expr {$x-0.2}] $y [expr {$x+0.2}] $top
    }

    # VSS line from the pair's ring up to the bank's taps
    rect metal4 -0.2 [expr {$ypair+3.5+3.3}] 0.2 [expr {$ybank-3.5}]

    # tail return on two straps down to the VSS bus
    foreach side {-1 1} {
        rect metal4 [expr {$side*4.6}] [expr {$yvss-4.0}] [expr {$side*7.2}] [expr {$yt-0.2}]
        rect via3 [expr {$side*4.8}] [expr {$yvss-3.8}] [expr {$side*7.0}] [expr {$yvss-0.2}]
    }
    set ::ox 0.0
}
winding primary P1P P1N 60 6.54 8.40 4 VBP
winding secondary S2P S2N 68 7.04 8.90 4.5 VBS

# VTUNE
# one metal 3 strap over every varactor, down to its pin on metal 4 between the windings
set left [expr {$axis(primary)-($pinedge+$pinwidth+3.8+60*0.54+0.835)-3.2}]
set right [expr {$axis(secondary)+($pinedge+$pinwidth+3.8+68*0.54+0.835)+3.2}]
rect metal3 $left [expr {$yvaractor+3.6}] $right [expr {$yvaractor+7.8}]
rect metal4 [expr {$xvtune-0.8}] $ybottom [expr {$xvtune+0.8}] [expr {$yvaractor+7.8}]
rect via3 [expr {$xvtune-0.6}] [expr {$yvaractor+3.8}] [expr {$xvtune+0.6}] [expr {$yvaractor+7.6}]
pin VTUNE metal4 [expr {$xvtune-0.8}] $ybottom [expr {$xvtune+0.8}] [expr {$ybottom+1.0}]

# CONTROL TRACKS AND VSS BUS
# metal 3 from one winding's column to the other, through the pin column at x = 0
set xleft [expr {$axis(primary)-23.0}]
set xright [expr {$axis(secondary)+23.0}]
foreach net $tracks {
    set y [track $net]
    rect metal3 $xleft [expr {$y-0.2}] $xright [expr {$y+0.2}]
    stack [column $net] $y 3 4 0.4
}
rect metal3 $xleft [expr {$yvss-4.0}] $xright $yvss

# BIT BIAS
# one divider a bit for both banks, right of the control lines
for {set bit 0} {$bit < 4} {incr bit} {
    set x [expr {8.0+4.0*$bit}]
    device xru$bit sky130_fd_pr__res_high_po_0p35 $x [expr {$ybias+11.5}] 0 l 17.5 guard 0
    device xrd$bit sky130_fd_pr__res_high_po_0p35 $x [expr {$ybias-11.5}] 0 l 17.5 guard 0
    device xmb$bit sky130_fd_pr__nfet_01v8 [expr {$x+1.6}] $ybias 0 w 1 l 0.15 nf 1 guard 0
    rect metal1 [expr {$x-0.125}] [expr {$ybias-3.3}] [expr {$x+0.125}] [expr {$ybias+2.8}]
    rect metal1 $x [expr {$ybias-0.15}] [expr {$x+1.4}] [expr {$ybias+0.15}]
    # bias node to its line on metal 3
    set y [expr {$ybias-0.3-0.9*$bit}]
    stack $x $y 1 3 0.4
    rect metal3 [column bias$bit] [expr {$y-0.2}] $x [expr {$y+0.2}]
    stack [column bias$bit] $y 3 4 0.4
    rect metal4 [expr {[column bias$bit]-0.2}] $y [expr {[column bias$bit]+0.2}] [track bias$bit]
    # code bit to the pull-down gate
    set y [expr {$ybias+3.4+0.9*$bit}]
    stack [column D$bit] $y 3 4 0.4
    rect metal3 [column D$bit] [expr {$y-0.2}] [expr {$x+1.6}] [expr {$y+0.2}]
    stack [expr {$x+1.6}] $y 1 3 0.4
    rect metal1 [expr {$x+1.45}] [expr {$ybias+0.66}] [expr {$x+1.75}] $y
    # source down to the VSS rail, supply and ground ends on the rails
    via1 [expr {$x+1.71}] [expr {$ybias-0.4}] [expr {$x+1.97}] [expr {$ybias+0.4}]
    rect metal1 [expr {$x+1.43}] [expr {$ybias-0.94}] [expr {$x+1.77}] [expr {$ybias-0.66}]
    tap [expr {$x+1.44}] [expr {$ybias-1.85}] [expr {$x+2.24}] [expr {$ybias-1.35}]
    via1 [expr {$x+1.71}] [expr {$ybias-1.73}] [expr {$x+1.97}] [expr {$ybias-1.47}]
    rect metal2 [expr {$x+1.64}] [expr {$ybias-21.8}] [expr {$x+2.04}] [expr {$ybias+0.4}]
    via1 [expr {$x-0.13}] [expr {$ybias+21.2}] [expr {$x+0.13}] [expr {$ybias+21.8}]
    via1 [expr {$x-0.13}] [expr {$ybias-21.8}] [expr {$x+0.13}] [expr {$ybias-21.2}]
}
rect metal2 7.5 [expr {$ybias+21.2}] 25.0 [expr {$ybias+21.8}]
rect metal2 -0.3 [expr {$ybias-21.8}] 25.0 [expr {$ybias-21.2}]
stack 24.5 [expr {$ybias+21.5}] 2 4 0.5
stack 0 [expr {$ybias-21.5}] 2 4 0.5
rect metal4 24.2 $ybottom 24.8 [expr {$ybias+21.8}]
pin VDD metal4 24.2 $ybottom 24.8 [expr {$ybottom+1.0}]

# CODE LINE DECOUPLING
# left of the control lines, top plates on the code lines through metal 3, bottom plates on VSS
set ydecouple [expr {$ybias-12.0}]
for {set bit 0} {$bit < 4} {incr bit} {
    set x [expr {-20.0-20.0*$bit}]
    device xcd$bit sky130_fd_pr__cap_mim_m3_1 $x $ydecouple 0 w 16 l 16
    set y [expr {$ydecouple+9.8+0.8*$bit}]
    rect metal4 [expr {$x-0.73-0.4}] [expr {$ydecouple+6.0}] [expr {$x-0.73+0.4}] [expr {$y+0.3}]
    via via3 [expr {$x-0.73}] $y 0.5 0.5
    rect metal3 [column D$bit] [expr {$y-0.2}] [expr {$x-0.73}] [expr {$y+0.2}]
    stack [column D$bit] $y 3 4 0.4
}
rect metal3 -89.0 [expr {$ydecouple-1.0}] 7.2 [expr {$ydecouple+1.0}]

# VSS STRAPS
# both tails' return, up to 12.4 mA, from the bus down two 2.6 um metal 4 straps to the VSS pins
foreach side {-1 1} {
    rect metal4 [expr {$side*4.6}] $ybottom [expr {$side*7.2}] $yvss
    rect via3 [expr {$side*4.8}] [expr {$yvss-3.8}] [expr {$side*7.0}] [expr {$yvss-0.2}]
    via via3 [expr {$side*5.9}] $ydecouple 2.2 1.6
    pin VSS metal4 [expr {$side*4.6}] $ybottom [expr {$side*7.2}] [expr {$ybottom+1.0}]
}
stack 5.9 [expr {$ybias-21.5}] 2 4 1.2

# CONTROL LINES
foreach {net x} $column {
    if {[string match bias* $net] || $net eq "VSS"} { continue }
    rect metal4 [expr {$x-0.2}] $ybottom [expr {$x+0.2}] [track $net]
    pin $net metal4 [expr {$x-0.2}] $ybottom [expr {$x+0.2}] [expr {$ybottom+1.0}]
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/fintank_core.gds
quit -noprompt
