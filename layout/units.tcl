# Layout of units: the unit row with its switches and decode above it
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/units.tcl
# writes $LAYOUT_DIR/units.gds (default build/layout)

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
drc off
snap internal
load units -silent

# Every shape is given in um and kept on the 5 nm grid.
proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# Devices come from the kit's generators, one cell for each size, placed by their centre.
array set made {}
proc device {name type x y args} {
    global made
    set key "$type $args"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$type {*}$args]
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $made($key) child 0 0 parent [um $x] [um $y]
    identify $name
}

# Wiring: vertical metal1 lines, horizontal metal2 tracks, metal3 links
proc line {x y1 y2} { rect m1 [expr {$x-0.1}] $y1 [expr {$x+0.1}] $y2 }
proc track {y x1 x2} { rect m2 $x1 [expr {$y-0.13}] $x2 [expr {$y+0.13}] }
proc link {x y1 y2} { rect m3 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }

proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect m2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
}

# A line from a device terminal to its track, with the via
proc wire {x y ytrack} {
    line $x $y $ytrack
    via1 $x $ytrack
}

# Well tap: n+ in an n-well or p+ in the substrate, up to metal1
proc tap {kind x y} {
    if {$kind eq "n"} {set diff nsubdiff; set cont nsc} else {set diff psubdiff; set cont psc}
    rect $diff [expr {$x-0.205}] [expr {$y-0.245}] [expr {$x+0.205}] [expr {$y+0.245}]
    rect $cont [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect li [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect m1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
}

set port_order {vdd vss vpb vpc sel0 sel1 sel2 sel3 sel4 sel5 swap ea eb}
proc pin {name layer x y} {
    global port_order
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
}

# Generator settings: one finger, no guard ring, since the wells are tapped here. The gate
# contact is drawn at half width so that the source and drain lines clear it.
set common {nf 1 guard 0 polycov 50 viagate 50}
set unit_source [list w 2 l 8 topc 0 botc 1 {*}$common]
set cascode [list w 2 l 2 topc 1 botc 0 {*}$common]
set logic_p [list w 1 l 0.5 topc 0 botc 1 {*}$common]
set logic_n [list w 0.42 l 0.5 topc 1 botc 0 {*}$common]
set switch [list w 2 l 0.5 topc 0 botc 1 {*}$common]

# Unit row
# Columns 0 and 13 are dummies, unit k has its halves in columns k+1 and 12-k.
set pitch 9.5
set x0 6.0
set ncol 14
set y_source 2.5
set y_cascode 9.0
set y_vpb 0.0
set y_vdd_low 0.5
set y_vdd_mid 4.3
set y_s0 4.7
set y_vpc 10.8
set y_vdd_high 11.3
set y_c0 11.8
set x_left [expr {$x0 - 5.3}]
set x_right [expr {$x0 + ($ncol-1)*$pitch + 5.3}]

proc column_x {k} { global x0 pitch; return [expr {$x0 + $k*$pitch}] }

for {set k 0} {$k < $ncol} {incr k} {
    set cx [column_x $k]
    set dummy [expr {$k == 0 || $k == $ncol-1}]
    if {$dummy} {
        set unit [expr {$k == 0 ? 0 : 1}]
        set su XMDU$unit
        set sc XMDC$unit
    } else {
        set unit [expr {$k <= 6 ? $k-1 : 12-$k}]
        set half [expr {$k <= 6 ? "a" : "b"}]
        set su XMU$unit$half
        set sc XMC$unit$half
    }
    device $su sky130_fd_pr__pfet_01v8 $cx $y_source {*}$unit_source
    device $sc sky130_fd_pr__pfet_01v8 [expr {$cx-3.0}] $y_cascode {*}$cascode

    # unit source drain straight up into the cascode source
    set xs [expr {$cx-4.145}]
    line $xs [expr {$y_source+0.18}] [expr {$y_cascode-0.18}]
    wire [expr {$cx+4.145}] [expr {$y_source+0.18}] $y_vdd_low
    set xc [expr {$cx-1.855}]

    # n-well tap above every unit source, for latch-up spacing
    tap n $cx $y_vdd_mid
    via1 $cx $y_vdd_mid

    if {$dummy} {
        wire $cx [expr {$y_source-1.14}] $y_vdd_low
        via1 $xs $y_vdd_mid
        wire [expr {$cx-3.0}] [expr {$y_cascode+1.14}] $y_vdd_high
        wire $xc [expr {$y_cascode-0.18}] $y_vdd_high
    } else {
        wire $cx [expr {$y_source-1.14}] $y_vpb
        via1 $xs [expr {$y_s0 + 0.5*$unit}]
        wire [expr {$cx-3.0}] [expr {$y_cascode+1.14}] $y_vpc
        wire $xc [expr {$y_cascode-0.18}] [expr {$y_c0 + 0.5*$unit}]
    }
}

# One n-well over the row, tapped at both ends; the end lines join the three vdd tracks.
rect nwell [expr {$x_left-0.5}] 1.0 [expr {$x_right+0.5}] 10.5
foreach x [list $x_left $x_right] {
    tap n $x [expr {$y_source+0.18}]
    tap n $x [expr {$y_cascode-0.18}]
    line $x $y_vdd_low $y_vdd_high
    foreach y [list $y_vdd_low $y_vdd_mid $y_vdd_high] { via1 $x $y }
}

# Row tracks
set xa [expr {$x_left-0.3}]
set xb [expr {$x_right+0.3}]
foreach y [list $y_vpb $y_vdd_low $y_vdd_mid $y_vpc $y_vdd_high] { track $y $xa $xb }
for {set unit 0} {$unit < 6} {incr unit} {
    set x1 [expr {[column_x [expr {$unit+1}]] - 4.145}]
    set x2 [expr {[column_x [expr {12-$unit}]] - 4.145}]
    track [expr {$y_s0 + 0.5*$unit}] [expr {$x1-0.18}] [expr {$x2+0.18}]
}

# Switch and decode slices
# Each slice has a p row (n-well at vdd), a channel of metal2 tracks and an n row below.
# The steering pair sits in its own n-well at the unit's cascode drain c.
set s 1.5
set y_n 16.0
set y_p 24.5
set channel {vss 17.0 swap_b 17.5 swap 18.0 selb 18.5 sel 19.0 t 19.5 gb 20.0 ga 20.5 c 21.0 eb 21.5 ea 22.0 vdd 22.5}
proc ch {net} { global channel; return [dict get $channel $net] }

proc pdevice {name x drain gate source} {
    global y_p logic_p
    device $name sky130_fd_pr__pfet_01v8 $x $y_p {*}$logic_p
    wire [expr {$x-0.395}] [expr {$y_p+0.18}] [ch $drain]
    wire $x [expr {$y_p-0.64}] [ch $gate]
    wire [expr {$x+0.395}] [expr {$y_p+0.18}] [ch $source]
}

proc ndevice {name x drain gate source} {
    global y_n logic_n
    device $name sky130_fd_pr__nfet_01v8 $x $y_n {*}$logic_n
    wire [expr {$x-0.395}] [expr {$y_n-0.155}] [ch $drain]
    wire $x [expr {$y_n+0.33}] [ch $gate]
    wire [expr {$x+0.395}] [expr {$y_n-0.155}] [ch $source]
}

proc switchdevice {name x drain gate source} {
    global y_p switch
    device $name sky130_fd_pr__pfet_01v8_lvt $x $y_p {*}$switch
    wire [expr {$x-0.395}] [expr {$y_p+0.18}] [ch $drain]
    wire $x [expr {$y_p-1.14}] [ch $gate]
    wire [expr {$x+0.395}] [expr {$y_p+0.18}] [ch $source]
}

proc taps {x} {
    global y_p y_n
    tap n $x $y_p
    wire $x $y_p [ch vdd]
    tap p $x $y_n
    wire $x $y_n [ch vss]
}

# swap inverter
set xw 1.0
taps $xw
pdevice XMWP [expr {$xw+$s}] swap_b swap vdd
ndevice XMWN [expr {$xw+2*$s}] swap_b swap vss
rect nwell [expr {$xw-0.6}] [expr {$y_p-1.5}] [expr {$xw+$s+0.8}] [expr {$y_p+1.6}]

# logic vdd from the row's top vdd track
set xv [expr {$xw+3*$s}]
link $xv $y_vdd_high [ch vdd]
via2 $xv $y_vdd_high
via2 $xv [ch vdd]

set slice 25.5
set xs0 8.5
for {set unit 0} {$unit < 6} {incr unit} {
    set x [expr {$xs0 + $unit*$slice}]
    taps $x
    pdevice XMI${unit}P [expr {$x+1*$s}] selb sel vdd
    ndevice XMI${unit}N [expr {$x+2*$s}] selb sel vss
    pdevice XMX${unit}P [expr {$x+3*$s}] t swap sel
    ndevice XMX${unit}N [expr {$x+4*$s}] t swap_b sel
    pdevice XMY${unit}P [expr {$x+5*$s}] t swap_b selb
    ndevice XMY${unit}N [expr {$x+6*$s}] t swap selb
    pdevice XMG${unit}P [expr {$x+7*$s}] ga t vdd
    ndevice XMG${unit}N [expr {$x+8*$s}] ga t vss
    pdevice XMH${unit}P [expr {$x+9*$s}] gb ga vdd
    ndevice XMH${unit}N [expr {$x+10*$s}] gb ga vss
    switchdevice XMA$unit [expr {$x+12*$s}] ea ga c
    switchdevice XMB$unit [expr {$x+13*$s}] eb gb c
    tap p [expr {$x+11*$s}] $y_n
    wire [expr {$x+11*$s}] $y_n [ch vss]
    tap n [expr {$x+14*$s}] $y_p
    wire [expr {$x+14*$s}] $y_p [ch c]
    rect nwell [expr {$x-0.6}] [expr {$y_p-1.5}] [expr {$x+9*$s+0.8}] [expr {$y_p+1.6}]
    rect nwell [expr {$x+12*$s-0.8}] [expr {$y_p-1.5}] [expr {$x+14*$s+0.6}] [expr {$y_p+1.6}]

    # local tracks
    foreach net {selb sel t gb ga c} { track [ch $net] [expr {$x-0.5}] [expr {$x+14*$s+0.5}] }
    pin sel$unit m2 [expr {$x+0.5}] [ch sel]

    # cascode drain c from the row below
    set xl [expr {$x+11*$s}]
    set yc [expr {$y_c0 + 0.5*$unit}]
    link $xl $yc [ch c]
    via2 $xl $yc
    via2 $xl [ch c]
    set x1 [expr {[column_x [expr {$unit+1}]] - 1.855}]
    set x2 [expr {[column_x [expr {12-$unit}]] - 1.855}]
    track $yc [expr {min($x1,$xl)-0.2}] [expr {max($x2,$xl)+0.2}]
}

# global tracks of the slices
set xend [expr {$xs0 + 5*$slice + 14*$s + 0.5}]
foreach net {vss swap_b swap eb ea vdd} { track [ch $net] [expr {$xw-0.6}] $xend }

# Ports, in the schematic's order
pin vdd m2 [expr {$x_left+1.0}] $y_vdd_low
pin vss m2 [expr {$xw+0.5}] [ch vss]
pin vpb m2 [expr {$x_left+1.0}] $y_vpb
pin vpc m2 [expr {$x_left+1.0}] $y_vpc
pin swap m2 [expr {$xw+0.5}] [ch swap]
pin ea m2 [expr {$xw+0.5}] [ch ea]
pin eb m2 [expr {$xw+0.5}] [ch eb]

select top cell
gds write $out/units.gds
quit -noprompt
