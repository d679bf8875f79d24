# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc benchmarks/hundred_nfets.tcl OUT.gds
set out [lindex $argv end]
set count 100
set columns 10
set gap [expr {round(20 / [cif scale out])}]

set x 0
set y 0
set row_height 0
for {set index 0} {$index < $count} {incr index} {
    set parameters [dict merge [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] \
        [dict create w 4 l 1 nf [expr {$index % 10 + 1}] guard 1]]
    load nfet_$index -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_g5v0d10v5_draw $parameters

    load hundred_nfets -silent
    box values $x $y $x $y
    getcell nfet_$index
    lassign [box values] left bottom right top
    set x [expr {$right + $gap}]
    set row_height [expr {max($row_height, $top - $y)}]
    if {$index % $columns == $columns - 1} {
        set x 0
        set y [expr {$y + $row_height + $gap}]
        set row_height 0
    }
}
gds write $out
quit -noprompt
