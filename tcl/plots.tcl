#!/usr/bin/env tclsh
# makes the datasheet plots in doc/ from a typical-corner run of the hold_snm and write_time benches

set out build/signoff/plots
foreach {bench at} {hold_snm {--at vdd=1.6} write_time {}} {
    if {[catch {exec signoff sim signoff/nor8t.toml $bench --corner tt {*}$at --samples 0 --out $out/$bench >@ stdout 2>@ stderr} message]} {
        puts stderr "plots: $bench failed: $message"
        exit 1
    }
}

proc find_file {root name} {
    foreach path [glob -nocomplain -directory $root -types f $name] {return $path}
    foreach folder [glob -nocomplain -directory $root -types d *] {
        set found [find_file $folder $name]
        if {$found ne ""} {return $found}
    }
    return ""
}

proc gnuplot {script} {
    set channel [open "|gnuplot" w]
    puts $channel $script
    close $channel
}

set butterfly [find_file $out/hold_snm butterfly.txt]
set waves [find_file $out/write_time column_waves.txt]
if {$butterfly eq "" || $waves eq ""} {
    puts stderr "plots: a bench wrote no curves"
    exit 1
}

# butterfly at tt and the hold supply of the specification's row
gnuplot "
set terminal pngcairo size 640,600 font ',11' noenhanced
set output 'doc/butterfly_tt.png'
set title 'Hold butterfly, tt, 1.6 V, 27 C (schematic)'
set xlabel 'q (V)'
set ylabel 'qb (V)'
set size square
set key bottom left
set grid
plot '$butterfly' using 1:2 with lines lw 2 title 'right inverter, qb(q)', \
     '$butterfly' using 4:3 with lines lw 2 title 'left inverter, q(qb)'
"

# write-back and writes into row 0, then a read of a 1 and a 0
gnuplot "
set terminal pngcairo size 900,860 font ',11' noenhanced
set output 'doc/column_tt.png'
set multiplot layout 3,1 title 'Column write and read, tt, 1.8 V, 27 C (extracted column)'
set ylabel 'V'
set grid
set xlabel 'time (ns)'
set xrange \[0:12\]
plot '$waves' using (\$7*1e9):8 with lines lw 2 title 'rwl_n', \
     '' using (\$13*1e9):14 with lines lw 2 title 'rbl, lane not written, stored 1', \
     '' using (\$15*1e9):16 with lines lw 2 title 'wbl written back', \
     '' using (\$1*1e9):2 with lines lw 2 title 'wwl'
set xrange \[4:12\]
plot '$waves' using (\$1*1e9):2 with lines lw 2 title 'wwl', \
     '' using (\$3*1e9):4 with lines lw 2 title 'qb, write 0 beside 15 ones', \
     '' using (\$5*1e9):6 with lines lw 2 title 'qb, write 1 beside 15 zeros'
set xrange \[24:36\]
plot '$waves' using (\$7*1e9):8 with lines lw 2 title 'rwl_n', \
     '' using (\$9*1e9):10 with lines lw 2 title 'rbl, read 1', \
     '' using (\$11*1e9):12 with lines lw 2 title 'rbl, read 0', \
     '' using (\$17*1e9):18 with lines lw 2 title 'sae'
unset multiplot
"
puts "plots: doc/butterfly_tt.png doc/column_tt.png"
