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

# array of 16 x 16 inside one dummy ring, with a substrate tie row every 6 rows
set columns 18
set rows 18
set tie 0.50
set tie_every 6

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

proc bitcell {j k} {
    global width height y0 y1 yp
    set w $width
    set h $height

    # wells first, so that diffusion painted inside becomes p-type
    rect nwell 0 [expr {$y1 + 0.47}] $w $h $j $k
    rect nsd -0.22 [expr {$h - 0.15}] 0.22 [expr {$h + 0.15}] $j $k
    rect nsc -0.08 [expr {$h - 0.08}] 0.08 [expr {$h + 0.08}] $j $k

    # n strip: N4, N2, N5, N1, N3 from BL to BLB
    rect ndiff 0.26 $y0 1.17 [expr {$y0 + 0.40}] $j $k
    rect ndiff 1.17 $y0 3.37 $y1 $j $k
    rect ndiff 3.37 $y0 [expr {$w - 0.26}] [expr {$y0 + 0.60}] $j $k

    # p strip: P2 and P1 with VDD between
    rect pdiff 1.14 [expr {$yp + 0.075}] 3.77 [expr {$yp + 0.225}] $j $k
    foreach x {1.14 2.28 3.47} {
        rect pdiff $x $yp [expr {$x + 0.30}] [expr {$yp + 0.30}] $j $k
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

    # diffusion contacts
    rect ndc 0.33 [expr {$y0 + 0.12}] 0.49 [expr {$y0 + 0.28}] $j $k
    rect ndc 1.24 [expr {$y0 + 0.07}] 1.40 [expr {$y1 - 0.07}] $j $k
    rect ndc 2.32 [expr {$y0 + 0.07}] 2.48 [expr {$y1 - 0.07}] $j $k
    rect ndc 3.14 [expr {$y0 + 0.07}] 3.30 [expr {$y1 - 0.07}] $j $k
    rect ndc [expr {$w - 0.49}] [expr {$y0 + 0.12}] [expr {$w - 0.33}] [expr {$y0 + 0.28}] $j $k
    foreach x {1.21 2.35 3.54} {
        rect pdc $x [expr {$yp + 0.07}] [expr {$x + 0.16}] [expr {$yp + 0.23}] $j $k
    }

    # gate contacts: RWL, FB, QB, Q, WL
    rect pc 0.77 [expr {$y0 + 0.54}] 0.93 [expr {$y0 + 0.70}] $j $k
    rect pc 2.49 [expr {$y0 - 0.30}] 2.65 [expr {$y0 - 0.14}] $j $k
    rect pc 1.78 [expr {$y1 + 0.14}] 1.94 [expr {$y1 + 0.30}] $j $k
    rect pc 2.46 [expr {$y1 + 0.48}] 2.62 [expr {$y1 + 0.64}] $j $k
    rect pc [expr {$w - 0.93}] [expr {$y0 + 1.50}] [expr {$w - 0.77}] [expr {$y0 + 1.66}] $j $k

    # metal1: BL and BLB pads, Q and QB cross-coupling, VSS, VDD
    rect m1 0.305 [expr {$y0 + 0.055}] 0.515 [expr {$y0 + 0.485}] $j $k
    rect m1 [expr {$w - 0.515}] [expr {$y0 + 0.055}] [expr {$w - 0.305}] [expr {$y0 + 0.485}] $j $k
    rect m1 1.16 [expr {$y0 + 0.07}] 1.45 [expr {$yp + 0.23}] $j $k
    rect m1 1.16 [expr {$y1 + 0.48}] 2.67 [expr {$y1 + 0.64}] $j $k
    rect m1 3.09 [expr {$y0 + 0.07}] 3.35 [expr {$y1 + 0.30}] $j $k
    rect m1 1.73 [expr {$y1 + 0.14}] 3.75 [expr {$y1 + 0.30}] $j $k
    rect m1 3.49 [expr {$y1 + 0.14}] 3.75 [expr {$yp + 0.23}] $j $k
    rect m1 2.27 [expr {$y0 + 0.07}] 2.53 [expr {$y1 - 0.07}] $j $k
    rect m1 2.30 [expr {$yp + 0.07}] 2.56 $h $j $k
    rect m1 0 [expr {$h - 0.14}] $w [expr {$h + 0.14}] $j $k

    # wordline stacks up to metal2
    rect m1 0.745 [expr {$y0 + 0.395}] 0.955 [expr {$y0 + 0.845}] $j $k
    rect via1 0.75 [expr {$y0 + 0.52}] 0.95 [expr {$y0 + 0.72}] $j $k
    rect m2 0.72 [expr {$y0 + 0.43}] 1.10 [expr {$y0 + 0.81}] $j $k
    rect m1 [expr {$w - 0.955}] [expr {$y0 + 1.355}] [expr {$w - 0.745}] [expr {$y0 + 1.805}] $j $k
    rect via1 [expr {$w - 0.95}] [expr {$y0 + 1.48}] [expr {$w - 0.75}] [expr {$y0 + 1.68}] $j $k
    rect m2 [expr {$w - 1.10}] [expr {$y0 + 1.39}] [expr {$w - 0.72}] [expr {$y0 + 1.77}] $j $k

    # metal2 columns: shield, BL, VSS, BLB, shield
    # The VSS shields on the column edges are needed because a bitline that falls
    # in a read would otherwise pull the floating line of the next column with it.
    foreach x [list -0.10 0.31 2.67 [expr {$w - 0.51}] [expr {$w - 0.10}]] {
        rect m2 $x 0 [expr {$x + 0.20}] $h $j $k
    }
    rect m1 2.27 [expr {$y0 + 0.755}] 2.875 [expr {$y0 + 1.045}] $j $k
    rect via1 2.67 [expr {$y0 + 0.80}] 2.87 [expr {$y0 + 1.00}] $j $k
}

# bitline vias, in every real cell and in the dummy columns
proc bitline_vias {j k} {
    global width y0
    rect via1 0.31 [expr {$y0 + 0.10}] 0.51 [expr {$y0 + 0.30}] $j $k
    rect via1 [expr {$width - 0.51}] [expr {$y0 + 0.10}] [expr {$width - 0.31}] [expr {$y0 + 0.30}] $j $k
}

proc wordline_vias {j k} {
    global width y0
    rect via2 0.75 [expr {$y0 + 0.52}] 0.95 [expr {$y0 + 0.72}] $j $k
    rect via2 [expr {$width - 0.95}] [expr {$y0 + 1.48}] [expr {$width - 0.75}] [expr {$y0 + 1.68}] $j $k
}

# A dummy has its RWL at VDD and its other lines at VSS, so N4 and N2 hold Q low
# and P1 holds QB high. With every line low, QB would float and settle near 0.3 V,
# where N2 and P2 draw about 2 uA.
proc dummy_ties {j k} {
    global width height y0
    set w $width
    set h $height
    rect m1 0.09 [expr {$y0 - 0.30}] [expr {$w - 0.09}] [expr {$y0 - 0.14}] $j $k
    rect m1 0.305 [expr {$y0 - 0.30}] 0.515 [expr {$y0 + 0.10}] $j $k
    rect m1 [expr {$w - 0.515}] [expr {$y0 - 0.30}] [expr {$w - 0.305}] [expr {$y0 + 0.10}] $j $k
    rect m1 2.27 [expr {$y0 - 0.30}] 2.53 [expr {$y0 + 0.10}] $j $k
    rect m2 1.10 [expr {$y0 + 0.52}] 1.79 [expr {$y0 + 0.72}] $j $k
    rect m2 1.50 [expr {$y0 + 0.52}] 1.79 [expr {$h + 0.085}] $j $k
    rect via1 1.545 [expr {$h - 0.12}] 1.745 [expr {$h + 0.08}] $j $k
    rect m2 2.87 [expr {$y0 + 1.48}] [expr {$w - 1.10}] [expr {$y0 + 1.68}] $j $k
}

load queltra_array
drc off

for {set k 0} {$k < $rows} {incr k} {
    for {set j 0} {$j < $columns} {incr j} {
        bitcell $j $k
        set real [expr {$j >= 1 && $j <= 16 && $k >= 1 && $k <= 16}]
        if {$real || $j == 0 || $j == $columns - 1} {
            bitline_vias $j $k
        }
        if {$real} {
            wordline_vias $j $k
        } else {
            dummy_ties $j $k
        }
    }
}

set right [expr {$columns * $width}]
set top [lindex [site_origin 0 $rows] 1]

# substrate tie rows, joined to every VSS column
for {set index 0} {$index <= $rows / $tie_every} {incr index} {
    set yt [expr {$index * ($tie_every * $height + $tie)}]
    rect psd 0 [expr {$yt + 0.10}] $right [expr {$yt + 0.40}]
    rect psc 0.10 [expr {$yt + 0.17}] [expr {$right - 0.10}] [expr {$yt + 0.33}]
    rect m1 -0.15 [expr {$yt + 0.12}] [expr {$right + 0.15}] [expr {$yt + 0.38}]
    for {set j 0} {$j < $columns} {incr j} {
        set ox [expr {$j * $width}]
        foreach x [list 0.31 2.67 [expr {$width - 0.51}]] {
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
rect m2 -1.00 0 -0.50 $top
rect m2 [expr {$right + 0.50}] 0 [expr {$right + 1.00}] $top
for {set k 0} {$k < $rows} {incr k 2} {
    lassign [site_origin 0 $k] ox oy
    set yr [expr {$oy + $height}]
    rect m1 -1.00 [expr {$yr - 0.14}] [expr {$right + 1.00}] [expr {$yr + 0.14}]
    rect via1 -0.85 [expr {$yr - 0.10}] -0.65 [expr {$yr + 0.10}]
    rect via1 [expr {$right + 0.65}] [expr {$yr - 0.10}] [expr {$right + 0.85}] [expr {$yr + 0.10}]
}

# row lines: WL and RWL on metal3 across the whole array, FB on metal1 over the real columns
for {set r 0} {$r < 16} {incr r} {
    set k [expr {$r + 1}]
    lassign [site_origin 1 $k] ox oy
    set mirror [expr {$k % 2 == 1}]
    foreach {name low high layer x0 x1} [list \
            RWL [expr {$y0 + 0.52}] [expr {$y0 + 0.72}] m3 0 $right \
            WL [expr {$y0 + 1.48}] [expr {$y0 + 1.68}] m3 0 $right \
            FB [expr {$y0 - 0.30}] [expr {$y0 - 0.14}] m1 [expr {$width + 0.09}] [expr {17 * $width - 0.09}]] {
        if {$mirror} {
            lassign [list [expr {$height - $high}] [expr {$height - $low}]] low high
        }
        set yl [expr {$oy + $low}]
        set yh [expr {$oy + $high}]
        rect $layer $x0 $yl $x1 $yh
        set lines($name$r) [list $layer $x0 $yl [expr {$x0 + 0.20}] $yh]
    }

    # FB leaves at the left edge on metal3, by a via stack in column 0 placed
    # apart from the one of the row across the FB side
    set xv [expr {$k % 2 == 1 ? 0.74 : 1.70}]
    rect m1 [expr {$xv - 0.005}] [expr {$y0 - 0.365}] [expr {$xv + 0.205}] [expr {$y0 - 0.075}] 1 $k
    rect via1 $xv [expr {$y0 - 0.32}] [expr {$xv + 0.20}] [expr {$y0 - 0.12}] 1 $k
    rect m2 [expr {$xv - 0.02}] [expr {$y0 - 0.41}] [expr {$xv + 0.36}] [expr {$y0 - 0.03}] 1 $k
    rect via2 $xv [expr {$y0 - 0.32}] [expr {$xv + 0.20}] [expr {$y0 - 0.12}] 1 $k
    rect m3 [expr {-$width}] [expr {$y0 - 0.32}] [expr {$xv + 0.25}] [expr {$y0 - 0.12}] 1 $k
    lassign $lines(FB$r) layer x0 yl x1 yh
    set lines(FB$r) [list m3 0 $yl 0.20 $yh]
}

# ports, in the order of the netlist
for {set c 0} {$c < 16} {incr c} {
    set j [expr {$c + 1}]
    set ox [expr {$j * $width}]
    set xbl [expr {$ox + ($j % 2 == 0 ? $width - 0.51 : 0.31)}]
    set xblb [expr {$ox + ($j % 2 == 0 ? 0.31 : $width - 0.51)}]
    set lines(BL$c) [list m2 $xbl 0 [expr {$xbl + 0.20}] $tie]
    set lines(BLB$c) [list m2 $xblb 0 [expr {$xblb + 0.20}] $tie]
}
set lines(VDD) [list m2 -1.00 0 -0.50 $tie]
set lines(VSS) [list m1 0 0.12 0.50 0.38]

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

select top cell
cd $out
save queltra_array
gds write queltra_array
quit -noprompt
