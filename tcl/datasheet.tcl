#!/usr/bin/env tclsh

cd [file dirname [file dirname [file normalize [info script]]]]
source tcl/snm.tcl

set config signoff/nor8t.toml
set root build/signoff/datasheet
set corners {tt ss ff sf fs}
set samples 30
set margin_vdd 1.6
set jobs 2

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

# runs

set runs [dict create]
set order {}

proc add_run {name bench corner args} {
    global runs order config root
    set command [list signoff sim $config $bench --corner $corner {*}$args -j 1 --out $root/$name]
    dict set runs $name [dict create bench $bench corner $corner command $command]
    lappend order $name
}

foreach corner $corners {
    add_run write_margin_$corner write_margin $corner --at vdd=$margin_vdd --samples $samples
}
foreach corner $corners {
    add_run hold_snm_$corner hold_snm $corner --at vdd=$margin_vdd --samples $samples
}
foreach corner $corners {
    add_run butterfly_$corner hold_snm $corner --at vdd=$margin_vdd --samples 0
}
add_run write_ss write_time ss --at vdd=$margin_vdd
add_run read_tt read_bitline tt
add_run read_ss read_bitline ss

proc start_run {name} {
    global runs root active
    set log [open $root/$name.log w]
    set channel [open |[list {*}[dict get $runs $name command] 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect_run $name $channel $log]
    dict set runs $name started [clock seconds]
    incr active
}

proc collect_run {name channel log} {
    global runs active finished
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return

    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    close $log
    dict set runs $name status $status
    dict set runs $name finished [clock seconds]
    incr active -1
    set finished $name
}

# A run whose only misses are rows on the pending list has still drawn its waves. Any other
# non-zero exit, or a run that did not reach signoff's closing line, fails.
proc pending_misses_only {name} {
    global root
    set channel [open $root/$name.log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Not a sign-off\.} $text]} {
        return 0
    }
    set channel [open signoff/pending r]
    set pending [read $channel]
    close $channel
    set misses [regexp -all -inline -line {^row (\S+), missed} $text]
    if {[llength $misses] == 0} {
        return 0
    }
    foreach {line row} $misses {
        if {![regexp -line "^nor8t:spec:$row\\s" $pending]} {
            return 0
        }
    }
    return 1
}

set started [clock seconds]
file mkdir $root
set active 0
set queue $order
set failed ""
while {[llength $queue] > 0 || $active > 0} {
    while {$active < $jobs && [llength $queue] > 0 && $failed eq ""} {
        start_run [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    if {$active == 0} break
    vwait finished
    set status [dict get $runs $finished status]
    set seconds [expr {[dict get $runs $finished finished] - [dict get $runs $finished started]}]
    if {$status eq "1" && [pending_misses_only $finished]} {
        puts "datasheet: $finished missed only rows on the pending list"
        set status 0
        dict set runs $finished status 0
    }
    if {$status ne "0" && $failed eq ""} {
        set failed "run $finished failed (exit $status), log in $root/$finished.log"
    }
    puts "datasheet: $finished [expr {$status eq "0" ? "done" : "failed"}] in $seconds s"
}
if {$failed ne ""} {
    fail $failed
}

# reading the run folders

proc read_file {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "$path is missing or empty"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc check_number {value where} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$where: not a number: $value"
    }
    return $value
}

proc case_folder {run corner {sample ""}} {
    global runs root margin_vdd
    set bench [dict get $runs $run bench]
    set case $corner
    if {"--at" in [dict get $runs $run command]} {
        append case _vdd_$margin_vdd
    }
    if {$sample ne ""} {
        append case _sample_$sample
    }
    set folder $root/$run/spec/$bench/$case
    if {![file isdirectory $folder]} {
        error "$folder is missing"
    }
    return $folder
}

# temperature and supply as signoff wrote them into the deck it ran
proc conditions {folder} {
    set text [read_file $folder/run.sp]
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $text -> temp]
            || ![regexp -line {^\.param vdd=(\S+)\s*$} $text -> vdd]} {
        error "$folder/run.sp lacks its .temp or vdd line"
    }
    return [dict create temp [check_number $temp $folder/run.sp] vdd [check_number $vdd $folder/run.sp]]
}

proc printed {path name} {
    set values [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" [read_file $path]]
    if {[llength $values] != 2} {
        error "$path prints $name [expr {[llength $values] / 2}] times, not once"
    }
    return [check_number [lindex $values 1] $path]
}

proc split_csv {line} {
    set fields {}
    while {[regexp {^("([^"]*)"|([^,]*))(,|$)(.*)$} $line -> field quoted bare comma rest]} {
        lappend fields [expr {[string index $field 0] eq "\"" ? $quoted : $bare}]
        if {$comma eq ""} {
            return $fields
        }
        set line $rest
    }
    error "unreadable line: $line"
}

# signoff writes mean - 3 sigma and mean + 3 sigma of a 3sigma row as two values
proc signoff_spread {run row corner count} {
    global root margin_vdd
    set path $root/$run/spec/values.csv
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header"
    }
    set where "$corner vdd=$margin_vdd, 3sigma of $count samples"
    set values {}
    foreach line [lrange $lines 1 end] {
        lassign [split_csv $line] name place value
        if {$name eq $row && $place eq $where} {
            lappend values [check_number $value $path]
        }
    }
    if {[llength $values] != 2} {
        error "$path: [llength $values] values of $row at $where, not 2"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    return [dict create low $low mean [expr {($low + $high) / 2.0}]]
}

# one value a sample, from the file and line that the bench prints it in
proc sample_set {run row file name} {
    global samples
    set corner [dict get $::runs $run corner]
    set values {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set folder [case_folder $run $corner $sample]
        lappend values [printed $folder/$file $name]
    }
    set result [signoff_spread $run $row $corner $samples]
    dict set result values $values
    dict set result greatest [tcl::mathfunc::max {*}$values]
    return [dict merge $result [conditions [case_folder $run $corner 1]]]
}

# a wrdata file of a transient: time and value for each vector, with one time for all
proc check_waves {path vectors vdd moving} {
    set columns [expr {2 * $vectors}]
    set minimum [lrepeat $vectors Inf]
    set maximum [lrepeat $vectors -Inf]
    set last -1.0
    set count 0
    foreach line [split [read_file $path] \n] {
        if {[string trim $line] eq ""} continue
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path:$count: [llength $fields] columns, not $columns"
        }
        foreach field $fields {
            check_number $field $path:$count
        }
        set time [lindex $fields 0]
        if {$time < $last} {
            error "$path:$count: time runs backwards"
        }
        set last $time
        for {set vector 0} {$vector < $vectors} {incr vector} {
            lassign [lrange $fields [expr {2 * $vector}] [expr {2 * $vector + 1}]] own value
            if {$own != $time} {
                error "$path:$count: the time columns disagree"
            }
            lset minimum $vector [expr {min([lindex $minimum $vector], $value)}]
            lset maximum $vector [expr {max([lindex $maximum $vector], $value)}]
        }
    }
    if {$count < 200} {
        error "$path: only $count points"
    }

    # a measure named like a node replaces its wave by a constant, so moving nodes are checked
    foreach vector $moving {
        if {[lindex $maximum $vector] - [lindex $minimum $vector] < 0.5 * $vdd} {
            error "$path: vector [expr {$vector + 1}] never swings"
        }
    }
    return $last
}

set column_vectors 19
array set wave {
    wwl 2 qb_a 4 qb_b 6 rwl_n 8 rbl_c 10 rbl_a 12 sae 18 dout_c 20
    q_b 22 vvss_b 24 vvdd_b 26 vref 28 load_c 30 load_a 32 dout_a 34
    rbl_rep 36 sae_timed 38
}

proc column_run {run corner moving} {
    global column_vectors
    set folder [case_folder $run $corner]
    set info [conditions $folder]
    set indices [lmap name $moving {expr {$::wave($name) / 2 - 1}}]
    set end [check_waves $folder/column_waves.txt $column_vectors [dict get $info vdd] $indices]
    if {$end < 39.9e-9} {
        error "$folder/column_waves.txt ends at $end s"
    }
    return [dict merge $info [dict create waves $folder/column_waves.txt]]
}

proc label {info} {
    return "[format %g [dict get $info vdd]] V, [format %g [dict get $info temp]] C"
}

# plots

proc gnuplot {script} {
    set channel [open |gnuplot w]
    puts $channel $script
    if {[catch {close $channel} message]} {
        error "gnuplot: [lindex [split [string trim $message] \n] 0]"
    }
}

proc check_png {path {plot 1}} {
    if {![file isfile $path]} {
        error "$path was not written"
    }
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 1 3] ne "PNG" || [binary scan $header @16II width height] != 2} {
        error "$path is not a PNG"
    }
    set size [file size $path]
    if {$plot && ($width < 640 || $width > 900 || $size > 150000)} {
        error "$path is $width px wide and $size bytes"
    }
    return [dict create width $width height $height size $size]
}

# colour-blind safe line colours, the same in every figure
proc terminal {width height} {
    set text "set terminal pngcairo size $width,$height font ',11' noenhanced\n"
    foreach type {1 2 3 4 5 6 7} color {#0072b2 #d55e00 #009e73 #cc79a7 #000000 #e69f00 #56b4e9} {
        append text "set linetype $type lc rgb '$color' lw 2\n"
    }
    return $text
}

proc wave_term {file name title} {
    set column $::wave($name)
    return "'$file' using ([format {$%d*1e9} [expr {$column - 1}]]):$column with lines title '$title'"
}

set sources [dict create]
set figures {}

if {[catch {

    # hold butterfly at every corner
    set curves {}
    set color 1
    foreach corner $corners {
        set run butterfly_$corner
        set folder [case_folder $run $corner]
        snm::read_sweep $folder/butterfly.txt
        set info [conditions $folder]
        set snm [printed $folder/post.log snm_mv]
        lappend curves "'$folder/butterfly.txt' using 1:2 with lines lt $color\
            title '$corner, [format %g [dict get $info temp]] C, SNM [format %.0f $snm] mV'"
        lappend curves "'$folder/butterfly.txt' using 4:3 with lines lt $color notitle"
        incr color
    }
    gnuplot "
        [terminal 720 700]
        set output 'doc/butterfly.png'
        set title 'Hold butterfly at $margin_vdd V, five corners at their own temperatures (schematic cell)'
        set xlabel 'q (V)'
        set ylabel 'qb (V)'
        set size ratio -1
        set xrange \[0:$margin_vdd\]
        set yrange \[0:$margin_vdd\]
        set key top right
        set grid
        plot [join $curves ", "]
    "
    lappend figures butterfly.png
    dict set sources butterfly.png [dict create caption \
        "Hold butterfly curves of the bitcell at $margin_vdd V at the five corners, nominal devices." \
        source "schematic cell" runs [lmap corner $corners {string cat butterfly_ $corner}] \
        cases "[join $corners {, }] at $margin_vdd V, no mismatch"]

    # write of 1 into column b, row 0
    set write [column_run write_ss ss {wwl q_b qb_b}]
    set file [dict get $write waves]
    set traces [join [list \
        [wave_term $file wwl wwl0] \
        [wave_term $file q_b "q0 (xb.q0)"] \
        [wave_term $file qb_b "qb0 (xb.qb0)"] \
        [wave_term $file vvdd_b "vvdd of column b"] \
        [wave_term $file vvss_b "vvss of column b"]] ", "]
    gnuplot "
        [terminal 860 720]
        set output 'doc/write_ss.png'
        set multiplot layout 2,1 title 'Write of 1 into row 0 beside 15 zeros, ss, [label $write] (extracted column)'
        set ylabel 'V'
        set xlabel 'time (ns)'
        set grid
        set lmargin at screen 0.08
        set rmargin at screen 0.72
        set key at screen 0.99, screen 0.9 right top
        set xrange \[0:20\]
        plot $traces
        unset key
        set xrange \[5:9\]
        plot $traces
        unset multiplot
    "
    lappend figures write_ss.png
    dict set sources write_ss.png [dict create caption \
        "Write of a 1 into row 0 of a column of zeros at ss, whole write cycle and the flip, with the floated rails of the column." \
        source "extracted column" runs write_ss cases "ss ([label $write]), no mismatch"]

    # read of a 1 and a 0, then the sense decision
    set panels {}
    foreach corner {tt ss} {
        set read [column_run read_$corner $corner {rwl_n rbl_c sae dout_c}]
        dict set reads $corner $read
        set file [dict get $read waves]
        set traces [join [list \
            [wave_term $file rwl_n rwl_n0] \
            [wave_term $file rbl_c "xc.rbl, read 1"] \
            [wave_term $file rbl_a "xa.rbl, read 0"] \
            [wave_term $file vref vref] \
            [wave_term $file sae sae] \
            [wave_term $file dout_c "dout_c, read 1"] \
            [wave_term $file dout_a "dout_a, read 0"]] ", "]
        append panels "
            set title '$corner, [label $read]'
            plot $traces
            unset key
        "
    }
    gnuplot "
        [terminal 880 820]
        set output 'doc/read.png'
        set multiplot layout 2,1 title 'Read bitline and sense decision, read cycle of row 0 (extracted column)'
        set ylabel 'V'
        set xlabel 'time (ns)'
        set grid
        set lmargin at screen 0.08
        set rmargin at screen 0.70
        set key at screen 0.99, screen 0.88 right top
        set xrange \[24:38\]
        $panels
        unset multiplot
    "
    lappend figures read.png
    dict set sources read.png [dict create caption \
        "Read of a 1 and a 0 on row 0 at tt and ss, with the sense decision on dout of both columns." \
        source "extracted column" runs {read_tt read_ss} \
        cases "tt ([label [dict get $reads tt]]) and ss ([label [dict get $reads ss]]), no mismatch"]

    # self-timed sense at ss: the replica bitline, the sense timer's output and a read 1
    set read [dict get $reads ss]
    set file [dict get $read waves]
    set traces [join [list \
        [wave_term $file rwl_n rwl_n0] \
        [wave_term $file rbl_rep "rbl_rep, replica"] \
        [wave_term $file rbl_c "xc.rbl, read 1"] \
        [wave_term $file vref vref] \
        [wave_term $file sae_timed "sae_timed, sense timer"] \
        [wave_term $file sae "sae at the columns"] \
        [wave_term $file dout_c "dout_c, read 1"]] ", "]
    gnuplot "
        [terminal 880 440]
        set output 'doc/replica_ss.png'
        set title 'Self-timed sense at ss ([label $read]), read cycle of row 0 (extracted columns)'
        set ylabel 'V'
        set xlabel 'time (ns)'
        set grid
        set lmargin at screen 0.08
        set rmargin at screen 0.70
        set key at screen 0.99, screen 0.85 right top
        set xrange \[24:34\]
        plot $traces
    "
    lappend figures replica_ss.png
    dict set sources replica_ss.png [dict create caption \
        "Replica bitline, sense timer output, sae at the columns and a read 1 with its dout at ss." \
        source "extracted data and replica columns" runs {read_ss} \
        cases "ss ([label $read]), no mismatch"]

    # mismatch spread, one strip a corner
    foreach {quantity row file name limit unit_source title} [list \
            hold_snm hold_snm post.log snm_mv 200 "schematic cell" "Hold SNM" \
            write_margin write_margin run.log margin_mv 100 "extracted column" "Write margin"] {
        set points ""
        set marks ""
        set means ""
        set labels ""
        set tics {}
        set position 1
        set highest $limit
        foreach corner $corners {
            set run ${quantity}_$corner
            set result [sample_set $run $row $file $name]
            dict set spread $quantity $corner $result
            set index 0

            # the write margin comes in 4 mV bisection steps, so equal samples are spread apart
            foreach value [dict get $result values] {
                append points "$value [expr {$position + 0.04 * ($index % 10 - 4.5)}]\n"
                incr index
            }
            set low [dict get $result low]
            set mean [dict get $result mean]
            append marks "$low [expr {$position - 0.3}] 0 0.6\n"
            append means "$mean [expr {$position - 0.25}] 0 0.5\n"
            append labels "set label '[format %.0f $low]' at $low,[expr {$position - 0.42}] center\n"
            lappend tics "'$corner, [format %g [dict get $result temp]] C' $position"
            set highest [expr {max($highest, [dict get $result greatest])}]
            incr position
        }
        set xlow [expr {10 * floor(($limit - 25) / 10.0)}]
        set xhigh [expr {10 * ceil(($highest + 15) / 10.0)}]
        gnuplot "
            [terminal 820 500]
            set output 'doc/${quantity}_samples.png'
            set title '$title at $margin_vdd V, $samples fixed-seed mismatch samples a corner ($unit_source)'
            set xlabel '$title (mV)'
            set ytics ([join $tics ", "])
            set yrange \[[expr {$position - 0.4}]:0.4\]
            set xrange \[$xlow:$xhigh\]
            set grid xtics
            set key below horizontal maxrows 1
            \$points << EOD
$points
EOD
            \$marks << EOD
$marks
EOD
            \$means << EOD
$means
EOD
            $labels
            set arrow from $limit, graph 0 to $limit, graph 1 nohead dt 2 lt 2
            plot \$points using 1:2 with points pt 7 ps 0.7 lt 1 title 'sample', \
                \$means using 1:2:3:4 with vectors nohead lt 5 title 'mean', \
                \$marks using 1:2:3:4 with vectors nohead lt 6 lw 4 title 'mean - 3 sigma', \
                NaN with lines dt 2 lt 2 title 'limit $limit mV at mean - 3 sigma'
        "
        lappend figures ${quantity}_samples.png
        dict set sources ${quantity}_samples.png [dict create caption \
            "$title of each of $samples mismatch samples at every corner at $margin_vdd V, with each corner's mean and mean minus three sigma against the limit of $limit mV." \
            source $unit_source runs [lmap corner $corners {string cat ${quantity}_ $corner}] \
            cases "[join $corners {, }] at $margin_vdd V, $samples samples a corner (fixed seeds)"]
    }

    # the drawn columns, rendered by make
    foreach {figure cell} {column_layout.png nor8t_column replica_layout.png nor8t_replica_column} {
        read_file doc/$figure
        if {[file mtime doc/$figure] < [file mtime build/layout/$cell.gds]} {
            error "doc/$figure is older than the layout of $cell, run make doc/$figure"
        }
        lappend figures $figure
    }

    foreach figure $figures {
        dict set sizes $figure [check_png doc/$figure [expr {![string match *_layout.png $figure]}]]
    }

} message]} {
    fail [lindex [split $message \n] 0]
}

# doc/figures.rst

if {[catch {exec git describe --always --dirty} commit]} {
    fail "git describe failed: [lindex [split $commit \n] 0]"
}

proc date {seconds} {
    return [clock format $seconds -format "%Y-%m-%d %H:%M UTC" -gmt 1]
}

proc cell {first args} {
    set text "   * - $first\n"
    foreach item $args {
        append text "     - $item\n"
    }
    return $text
}

proc bullets {items} {
    set text [lindex $items 0]
    foreach item [lrange $items 1 end] {
        append text "\n\n       $item"
    }
    return $text
}

set text ".. This file is generated by tcl/datasheet.tcl. Edits are lost at its next run.

Datasheet figures
=================

The datasheet figures are drawn from fresh \`\`signoff sim\`\` runs of the project's benches, each
in its own folder under \`\`$root\`\`. Every run uses one core, and the mismatch samples use
signoff's fixed seeds. The butterfly and the hold SNM come from the bitcell's schematic,
the write margin and the column waves from the extracted column (capacitance only).

.. list-table::
   :header-rows: 1

[cell Figure Caption Source Runs "Corners and samples" Commit Date]"

foreach figure $figures {
    set size [dict get $sizes $figure]
    set name "``$figure`` ([dict get $size width] x [dict get $size height] px)"
    if {$figure eq "column_layout.png"} {
        set when [date [file mtime doc/$figure]]
        append text [cell $name "The drawn column, from the bitcells at the top to the sense amplifier at the bottom." \
            "drawn column (GDS)" \
            "``\$PYTHON_EXE layout/render.py build/layout/nor8t_column.gds doc/column_layout.png --width 140``" \
            "no simulation" $commit $when]
        continue
    }
    if {$figure eq "replica_layout.png"} {
        set when [date [file mtime doc/$figure]]
        append text [cell $name "The replica column's two top rows, with q and qb of row 15 tied and row 14's wordlines on the supplies." \
            "drawn replica column (GDS)" \
            "``\$PYTHON_EXE layout/render.py build/layout/nor8t_replica_column.gds doc/replica_layout.png --top 10.3 --width 420``" \
            "no simulation" $commit $when]
        continue
    }
    set entry [dict get $sources $figure]
    set commands {}
    set last 0
    foreach run [dict get $entry runs] {
        lappend commands "``[join [dict get $runs $run command]]``"
        set last [expr {max($last, [dict get $runs $run finished])}]
    }
    append text [cell $name [dict get $entry caption] [dict get $entry source] \
        [bullets [lmap command $commands {string cat "- " $command}]] \
        [dict get $entry cases] $commit [date $last]]
}

set channel [open doc/figures.rst w]
puts -nonewline $channel $text
close $channel

foreach corner $corners {
    set hold [dict get $spread hold_snm $corner]
    set margin [dict get $spread write_margin $corner]
    puts [format "datasheet: %s hold SNM mean %.1f mV, mean - 3 sigma %.1f mV; write margin mean %.1f mV, mean - 3 sigma %.1f mV" \
        $corner [dict get $hold mean] [dict get $hold low] [dict get $margin mean] [dict get $margin low]]
}
puts "datasheet: [join $figures { }] and figures.rst in doc/, [expr {[clock seconds] - $started}] s"
