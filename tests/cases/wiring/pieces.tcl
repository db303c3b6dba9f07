# ==============================================================================
# pieces.tcl   Three cap_cmim units on SUM for the wire-resistance cases
# ==============================================================================
# Magic runs it with the ihp-sg13g2 magicrc and writes gds/pieces.gds below
# its working folder. pieces.spice is its schematic.

drc off
proc rect {layer left bottom right top} {
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc pin {name layer left bottom right top} {
    box values ${left}um ${bottom}um ${right}um ${top}um
    label $name c $layer
    select area label
    port make
    select clear
}

set unit [magic::gencell_makecell sg13g2::cap_cmim w 9.075 l 9.075 nx 1 ny 1 bconnect 1 tconnect 1 doports 0]
cellname create pieces
load pieces
foreach {name x} {u1 0 u2 14 u3 28} {
    box values 0 0 0 0
    getcell $unit child 0 0 parent ${x}um 0um
    identify $name
    select clear
}

# SUM strap over the three top plates
rect m6 -2 7 32 9
foreach x {0 14 28} {
    rect m6 [expr {$x - 1}] 3 [expr {$x + 1}] 8
}

# OUT bar under u1 and u2, b1 tab under u3
rect m5 -2 -9 16 -7
foreach x {0 14} {
    rect m5 [expr {$x - 1}] -8 [expr {$x + 1}] -5
}
rect m5 27 -20 29 -5

pin SUM m6 30 7 32 9
pin OUT m5 -2 -9 0 -7
pin b1  m5 27 -20 29 -18

select top cell
file mkdir gds
gds write gds/pieces.gds
quit -noprompt
