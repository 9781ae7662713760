# Layout of pnp_pair: D A B B A D in one row of the kit's W3p40 PNPs
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pnp_pair.tcl
# writes $LAYOUT_DIR/pnp_pair.gds (default build/layout)

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
drc off
snap internal
load pnp_pair -silent

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
}

proc mcon {x y} {
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}

proc pin {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

# The kit's cell is 6.70 um square and steps at 6.44 um, where the collector rings of
# neighbours merge. Its emitter is the metal1 square in the middle; base and collector
# rings are on li.
set step 6.44
set centre 3.35
set order {QD0 QA0 QB0 QB1 QA1 QD1}
set y_ea 3.0
set y_eb 3.7
set y_base 5.575
set y_collector 6.48
set y_vss 7.4

set k 0
foreach name $order {
    set x [expr {$k*$step}]
    box values [um $x] 0um [um $x] 0um
    magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name
    set xc [expr {$x + $centre}]

    # base and collector up to the vss bar
    mcon $xc $y_base
    mcon $xc $y_collector
    rect m1 [expr {$xc-0.15}] [expr {$y_base-0.145}] [expr {$xc+0.15}] $y_vss

    switch -glob $name {
        QA* { via1 $xc $y_ea }
        QB* { via1 $xc $y_eb }
        QD* { rect m1 [expr {$xc-0.15}] 4.5 [expr {$xc+0.15}] $y_vss }
    }
    incr k
}

# emitter tracks over the row and the vss bar above it
set xa [expr {1*$step + $centre}]
set xb [expr {2*$step + $centre}]
rect m2 [expr {$xa-0.3}] [expr {$y_ea-0.2}] [expr {4*$step + $centre + 0.3}] [expr {$y_ea+0.2}]
rect m2 [expr {$xb-0.3}] [expr {$y_eb-0.2}] [expr {3*$step + $centre + 0.3}] [expr {$y_eb+0.2}]
rect m1 0 [expr {$y_vss-0.2}] [expr {5*$step + 6.70}] [expr {$y_vss+0.2}]

pin ea m2 [expr {$xa+1.0}] $y_ea 1
pin eb m2 [expr {$xb+1.0}] $y_eb 2
pin vss m1 1.0 $y_vss 3

select top cell
gds write $out/pnp_pair.gds
quit -noprompt
