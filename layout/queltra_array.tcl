# run from the project root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/queltra_array.tcl

set out build/layout
file mkdir $out

# cell pitch and levels, um
set width 5.54
set height 3.80
set y0 0.46
set y1 2.46
set yp 3.24

# BL's metal2 column, from the cell's edge; BLB mirrors it about the VSS column
set bitline 1.285

# array of 16 x 16 inside one dummy ring, with a substrate tie row every 6 rows
set columns 18
set rows 18
set tie 0.50
set tie_every 6

# VDD buses and row-line pins, beyond the cells on each side
set edge 1.00

proc site_origin {j k} {
    global width height tie tie_every
    return [list [expr {$j * $width}] [expr {$k * $height + $tie * (1 + $k / $tie_every)}]]
}

# Even columns and odd rows are mirrored, so that neighbours share the wells,
# the supply rail, the well taps and the FB side.
proc rect {layer x0 y0 x1 y1 {j -1} {k -1}} {
    global width height
    if {$j >= 0} {
        lassign [site_origin $j $k] ox oy
        if {$j % 2 == 0} {
            lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1
        }
        if {$k % 2 == 1} {
            lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1
        }
        set x0 [expr {$x0 + $ox}]
        set x1 [expr {$x1 + $ox}]
        set y0 [expr {$y0 + $oy}]
        set y1 [expr {$y1 + $oy}]
    }
    box values [format %.3f $x0] [format %.3f $y0] [format %.3f $x1] [format %.3f $y1]
    paint $layer
}

# A dummy site keeps the wells, the gates and the metal of a cell but has no
# Activ, so it holds no transistor. Activ cut away under its gates would leave
# islands below the kit's minimum Activ area (Act.d, 0.122 um2).
proc bitcell {j k real} {
    global width height y0 y1 yp bitline
    set w $width
    set h $height

    # wells first, so that diffusion painted inside becomes p-type
    rect nwell 0 [expr {$y1 + 0.47}] $w $h $j $k
    rect nsd -0.22 [expr {$h - 0.15}] 0.22 [expr {$h + 0.15}] $j $k
    rect nsc -0.08 [expr {$h - 0.08}] 0.08 [expr {$h + 0.08}] $j $k

    if {$real} {
        # n strip: N4, N2, N5, N1, N3 from BL to BLB
        rect ndiff 0.26 $y0 1.17 [expr {$y0 + 0.40}] $j $k
        rect ndiff 1.17 $y0 3.37 $y1 $j $k
        rect ndiff 3.37 $y0 [expr {$w - 0.26}] [expr {$y0 + 0.60}] $j $k

        # p strip: P2 and P1 with VDD between
        rect pdiff 1.14 [expr {$yp + 0.075}] 3.77 [expr {$yp + 0.225}] $j $k
        foreach x {1.14 2.28 3.47} {
            rect pdiff $x $yp [expr {$x + 0.30}] [expr {$yp + 0.30}] $j $k
        }
    }

    # gates
    rect poly 0.60 [expr {$y0 - 0.18}] 1.10 [expr {$y0 + 0.77}] $j $k
    rect poly 1.51 [expr {$y0 - 0.18}] 2.21 [expr {$yp + 0.405}] $j $k
    rect poly 2.42 [expr {$y0 - 0.37}] 2.72 [expr {$y0 - 0.07}] $j $k
    rect poly 2.59 [expr {$y0 - 0.07}] 2.72 [expr {$y1 + 0.18}] $j $k
    rect poly 2.90 [expr {$y0 - 0.18}] 3.03 [expr {$y1 + 0.41}] $j $k
    rect poly 2.39 [expr {$y1 + 0.41}] 3.40 [expr {$y1 + 0.71}] $j $k
    rect poly 2.90 [expr {$y1 + 0.71}] 3.40 [expr {$yp + 0.405}] $j $k
    rect poly 3.44 [expr {$y0 - 0.18}] 4.94 [expr {$y0 + 1.73}] $j $k

    if {$real} {
        # diffusion contacts
        rect ndc 0.33 [expr {$y0 + 0.12}] 0.49 [expr {$y0 + 0.28}] $j $k
        rect ndc 1.24 [expr {$y0 + 0.07}] 1.40 [expr {$y1 - 0.07}] $j $k
        rect ndc 2.32 [expr {$y0 + 0.07}] 2.48 [expr {$y1 - 0.07}] $j $k
        rect ndc 3.14 [expr {$y0 + 0.07}] 3.30 [expr {$y1 - 0.07}] $j $k
        rect ndc [expr {$w - 0.49}] [expr {$y0 + 0.12}] [expr {$w - 0.33}] [expr {$y0 + 0.28}] $j $k
        foreach x {1.21 2.35 3.54} {
            rect pdc $x [expr {$yp + 0.07}] [expr {$x + 0.16}] [expr {$yp + 0.23}] $j $k
        }

        # BL and BLB pads
        rect m1 0.305 [expr {$y0 + 0.055}] 0.515 [expr {$y0 + 0.485}] $j $k
        rect m1 [expr {$w - 0.515}] [expr {$y0 + 0.055}] [expr {$w - 0.305}] [expr {$y0 + 0.485}] $j $k
    }

    # gate contacts: RWL, FB, QB, Q, WL
    rect pc 0.77 [expr {$y0 + 0.54}] 0.93 [expr {$y0 + 0.70}] $j $k
    rect pc 2.49 [expr {$y0 - 0.30}] 2.65 [expr {$y0 - 0.14}] $j $k
    rect pc 1.78 [expr {$y1 + 0.14}] 1.94 [expr {$y1 + 0.30}] $j $k
    rect pc 2.46 [expr {$y1 + 0.48}] 2.62 [expr {$y1 + 0.64}] $j $k
    rect pc [expr {$w - 0.93}] [expr {$y0 + 1.50}] [expr {$w - 0.77}] [expr {$y0 + 1.66}] $j $k

    # metal1: Q and QB cross-coupling, VSS, VDD
    rect m1 1.16 [expr {$y0 + 0.07}] 1.45 [expr {$yp + 0.23}] $j $k
    rect m1 1.16 [expr {$y1 + 0.48}] 2.67 [expr {$y1 + 0.64}] $j $k
    rect m1 3.09 [expr {$y0 + 0.07}] 3.35 [expr {$y1 + 0.30}] $j $k
    rect m1 1.73 [expr {$y1 + 0.14}] 3.75 [expr {$y1 + 0.30}] $j $k
    rect m1 3.49 [expr {$y1 + 0.14}] 3.75 [expr {$yp + 0.23}] $j $k
    rect m1 2.27 [expr {$y0 + 0.07}] 2.53 [expr {$y1 - 0.07}] $j $k
    rect m1 2.30 [expr {$yp + 0.07}] 2.56 $h $j $k
    rect m1 0 [expr {$h - 0.14}] $w [expr {$h + 0.14}] $j $k

    # wordline stacks up to metal2; RWL's via1 sits above its via2, clear of BL's jog below
    rect m1 0.745 [expr {$y0 + 0.49}] 0.955 [expr {$y0 + 0.94}] $j $k
    rect via1 0.75 [expr {$y0 + 0.55}] 0.95 [expr {$y0 + 0.75}] $j $k
    rect m2 0.70 [expr {$y0 + 0.52}] 1.00 [expr {$y0 + 1.00}] $j $k
    rect m1 [expr {$w - 0.955}] [expr {$y0 + 1.355}] [expr {$w - 0.745}] [expr {$y0 + 1.805}] $j $k
    rect via1 [expr {$w - 0.95}] [expr {$y0 + 1.48}] [expr {$w - 0.75}] [expr {$y0 + 1.68}] $j $k
    rect m2 [expr {$w - 1.00}] [expr {$y0 + 1.30}] [expr {$w - 0.70}] [expr {$y0 + 1.78}] $j $k

    # metal2 columns: shield, BL, VSS, BLB, shield
    # The VSS shields on the column edges hold off the next column's falling
    # bitline. At minimum spacing they doubled each bitline's load, so the
    # bitlines run 1.185 um from them, as far as from the VSS column.
    foreach x [list -0.10 $bitline 2.67 [expr {$w - $bitline - 0.20}] [expr {$w - 0.10}]] {
        rect m2 $x 0 [expr {$x + 0.20}] $h $j $k
    }
    rect m1 2.27 [expr {$y0 + 0.755}] 2.875 [expr {$y0 + 1.045}] $j $k
    rect via1 2.67 [expr {$y0 + 0.80}] 2.87 [expr {$y0 + 1.00}] $j $k
}

# BL and BLB leave their pads on metal1 and climb to their columns
proc bitline_jogs {j k} {
    global width y0 bitline
    set w $width
    rect m1 0.305 [expr {$y0 + 0.10}] 0.975 [expr {$y0 + 0.31}] $j $k
    rect via1 0.73 [expr {$y0 + 0.105}] 0.93 [expr {$y0 + 0.305}] $j $k
    rect m2 0.68 [expr {$y0 + 0.10}] [expr {$bitline + 0.20}] [expr {$y0 + 0.31}] $j $k
    rect m1 [expr {$w - 0.975}] [expr {$y0 + 0.10}] [expr {$w - 0.305}] [expr {$y0 + 0.31}] $j $k
    rect via1 [expr {$w - 0.93}] [expr {$y0 + 0.105}] [expr {$w - 0.73}] [expr {$y0 + 0.305}] $j $k
    rect m2 [expr {$w - $bitline - 0.20}] [expr {$y0 + 0.10}] [expr {$w - 0.68}] [expr {$y0 + 0.31}] $j $k

    # metal1 shields between the pads of neighbouring columns, on the metal2 shields
    foreach x [list -0.105 [expr {$w - 0.105}]] {
        rect m1 $x [expr {$y0 + 0.04}] [expr {$x + 0.21}] [expr {$y0 + 0.55}] $j $k
        rect via1 [expr {$x + 0.005}] [expr {$y0 + 0.20}] [expr {$x + 0.205}] [expr {$y0 + 0.40}] $j $k
    }
}

proc wordline_vias {j k} {
    global width y0
    rect via2 0.75 [expr {$y0 + 0.52}] 0.95 [expr {$y0 + 0.72}] $j $k
    rect via2 [expr {$width - 0.95}] [expr {$y0 + 1.48}] [expr {$width - 0.75}] [expr {$y0 + 1.68}] $j $k
}

# Every gate and metal piece of a dummy is tied to VSS, so that the extracted
# netlist has no floating node: Q, VSS and QB joined low in the cell, the
# wordline stacks joined to Q and QB, and FB's gate contact to VSS unless the
# row's FB line runs over it. In the dummy columns the bitline columns are
# joined to the VSS column as well.
proc dummy_ties {j k fb_over column} {
    global width y0 bitline
    set w $width
    rect m1 1.16 [expr {$y0 + 0.11}] 3.35 [expr {$y0 + 0.30}] $j $k
    rect m1 0.955 [expr {$y0 + 0.49}] 1.16 [expr {$y0 + 0.845}] $j $k
    rect m1 3.35 [expr {$y0 + 1.40}] [expr {$w - 0.955}] [expr {$y0 + 1.60}] $j $k
    if {!$fb_over} {
        rect m1 2.27 [expr {$y0 - 0.30}] 2.70 [expr {$y0 - 0.14}] $j $k
        rect m1 2.27 [expr {$y0 - 0.30}] 2.53 [expr {$y0 + 0.15}] $j $k
    }
    if {$column} {
        rect m2 $bitline [expr {$y0 + 1.05}] [expr {$w - $bitline}] [expr {$y0 + 1.25}] $j $k
    }
}

load queltra_array
drc off

set right [expr {$columns * $width}]
set top [lindex [site_origin 0 $rows] 1]

# The kit's fill is kept out of the whole array (NoMetFiller for every metal,
# Activ:nofill and GatPoly:nofill), so that the loads the array is signed off
# with are the loads on the chip. Fill drawn in the array would have to be
# extracted with it and redrawn with every change of the cell. The array is
# about 1 % of the kit's 800 um density window, so the chip meets the density
# rules around it. Activ:nofill is painted first, so the cells' Activ cuts holes
# in it; fill could not be placed there anyway.
tech unlock obsactive
tech unlock obspoly
box values [expr {-$edge}] 0 [expr {$right + $edge}] $top
paint obsactive

for {set k 0} {$k < $rows} {incr k} {
    for {set j 0} {$j < $columns} {incr j} {
        set column [expr {$j == 0 || $j == $columns - 1}]
        set real [expr {!$column && $k >= 1 && $k <= 16}]
        bitcell $j $k $real
        if {$real} {
            bitline_jogs $j $k
            wordline_vias $j $k
        } else {
            dummy_ties $j $k [expr {$j == 0 && $k >= 1 && $k <= 16}] $column
        }
    }
}

# substrate tie rows, joined to every VSS column
for {set index 0} {$index <= $rows / $tie_every} {incr index} {
    set yt [expr {$index * ($tie_every * $height + $tie)}]
    rect psd 0 [expr {$yt + 0.10}] $right [expr {$yt + 0.40}]
    rect psc 0.10 [expr {$yt + 0.17}] [expr {$right - 0.10}] [expr {$yt + 0.33}]
    rect m1 -0.15 [expr {$yt + 0.12}] [expr {$right + 0.15}] [expr {$yt + 0.38}]
    for {set j 0} {$j < $columns} {incr j} {
        set ox [expr {$j * $width}]
        foreach x [list $bitline 2.67 [expr {$width - $bitline - 0.20}]] {
            set xm [expr {$ox + ($j % 2 == 0 ? $width - $x - 0.20 : $x)}]
            rect m2 $xm $yt [expr {$xm + 0.20}] [expr {$yt + $tie}]
        }
        set xm [expr {$ox + ($j % 2 == 0 ? $width - 2.87 : 2.67)}]
        rect via1 $xm [expr {$yt + 0.15}] [expr {$xm + 0.20}] [expr {$yt + 0.35}]
    }
    for {set j 0} {$j <= $columns} {incr j} {
        set xm [expr {$j * $width - 0.10}]
        rect m2 $xm $yt [expr {$xm + 0.20}] [expr {$yt + $tie}]
        rect via1 $xm [expr {$yt + 0.15}] [expr {$xm + 0.20}] [expr {$yt + 0.35}]
    }
}

# VDD rails out to a bus on each side
rect m2 [expr {-$edge}] 0 [expr {0.50 - $edge}] $top
rect m2 [expr {$right + $edge - 0.50}] 0 [expr {$right + $edge}] $top
for {set k 0} {$k < $rows} {incr k 2} {
    lassign [site_origin 0 $k] ox oy
    set yr [expr {$oy + $height}]
    rect m1 [expr {-$edge}] [expr {$yr - 0.14}] [expr {$right + $edge}] [expr {$yr + 0.14}]
    rect via1 -0.85 [expr {$yr - 0.10}] -0.65 [expr {$yr + 0.10}]
    rect via1 [expr {$right + 0.65}] [expr {$yr - 0.10}] [expr {$right + 0.85}] [expr {$yr + 0.10}]
}

# Row lines: WL and RWL on metal3 and FB on metal1, each from the left edge.
# FB climbs to metal3 in the left dummy column, by two via positions taken in
# turn, so that the stacks of the two rows on one FB side stay apart.
for {set r 0} {$r < 16} {incr r} {
    set k [expr {$r + 1}]
    lassign [site_origin 0 $k] ox oy
    set mirror [expr {$k % 2 == 1}]
    foreach {name low high layer x1} [list \
            RWL [expr {$y0 + 0.52}] [expr {$y0 + 0.72}] m3 $right \
            WL [expr {$y0 + 1.48}] [expr {$y0 + 1.68}] m3 $right \
            FB [expr {$y0 - 0.30}] [expr {$y0 - 0.14}] m1 [expr {17 * $width - 0.09}]] {
        if {$mirror} {
            lassign [list [expr {$height - $high}] [expr {$height - $low}]] low high
        }
        set yl [expr {$oy + $low}]
        set yh [expr {$oy + $high}]
        set x0 [expr {$layer eq "m1" ? 0.09 : -$edge}]
        rect $layer $x0 $yl $x1 $yh
        if {$layer eq "m3"} {
            set lines($name$r) [list m3 [expr {-$edge}] $yl [expr {0.20 - $edge}] $yh]
        }
    }

    set xv [expr {$k % 2 == 1 ? 0.50 : 1.85}]
    rect m1 [expr {$xv - 0.005}] [expr {$y0 - 0.365}] [expr {$xv + 0.205}] [expr {$y0 - 0.075}] 0 $k
    rect via1 $xv [expr {$y0 - 0.32}] [expr {$xv + 0.20}] [expr {$y0 - 0.12}] 0 $k
    rect m2 [expr {$xv - 0.02}] [expr {$y0 - 0.41}] [expr {$xv + 0.36}] [expr {$y0 - 0.03}] 0 $k
    rect via2 $xv [expr {$y0 - 0.32}] [expr {$xv + 0.20}] [expr {$y0 - 0.12}] 0 $k
    rect m3 [expr {$xv - 0.05}] [expr {$y0 - 0.32}] [expr {$width + $edge}] [expr {$y0 - 0.12}] 0 $k
    lassign [list [expr {$y0 - 0.32}] [expr {$y0 - 0.12}]] low high
    if {$mirror} {
        lassign [list [expr {$height - $high}] [expr {$height - $low}]] low high
    }
    set lines(FB$r) [list m3 [expr {-$edge}] [expr {$oy + $low}] [expr {0.20 - $edge}] [expr {$oy + $high}]]
}

# ports, in the order of the netlist, each on the array's edge
for {set c 0} {$c < 16} {incr c} {
    set j [expr {$c + 1}]
    set ox [expr {$j * $width}]
    set xbl [expr {$ox + ($j % 2 == 0 ? $width - $bitline - 0.20 : $bitline)}]
    set xblb [expr {$ox + ($j % 2 == 0 ? $bitline : $width - $bitline - 0.20)}]
    set lines(BL$c) [list m2 $xbl 0 [expr {$xbl + 0.20}] $tie]
    set lines(BLB$c) [list m2 $xblb 0 [expr {$xblb + 0.20}] $tie]
}
set lines(VDD) [list m2 [expr {-$edge}] 0 [expr {0.50 - $edge}] $tie]
set lines(VSS) [list m2 -0.10 0 0.10 $tie]

set order {}
foreach bus {BL BLB} {
    for {set c 0} {$c < 16} {incr c} { lappend order $bus$c }
}
foreach bus {WL RWL FB} {
    for {set r 0} {$r < 16} {incr r} { lappend order $bus$r }
}
lappend order VDD VSS

set number 1
foreach name $order {
    lassign $lines($name) layer x0 ya x1 yb
    box values [format %.3f $x0] [format %.3f $ya] [format %.3f $x1] [format %.3f $yb]
    label $name c $layer
    port make $number
    incr number
}

box values [expr {-$edge}] 0 [expr {$right + $edge}] $top
paint fillblock
paint obspoly

select top cell
cd $out
save queltra_array
gds write queltra_array
quit -noprompt
