#!/usr/bin/env tclsh

set top nor8t_sequencer
set verilog_file build/synth/$top.v
set spice_file build/synth/$top.spice
set kit_file $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

set supply_map {VPWR vdd VPB vdd VGND vss VNB vss}

# a signal pin may be left out of an instance only if it is an output
set output_pins {X Y Q Q_N HI LO COUT SUM Z GCLK}

proc fail {message} {
    puts stderr "to_spice: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# kit cell ports
set kit_ports [dict create]
foreach line [split [read_text $kit_file] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        dict set kit_ports $name [regexp -all -inline {\S+} $ports]
    }
}
if {[dict size $kit_ports] == 0} {
    fail "no .subckt lines in $kit_file"
}

# tokens with their line numbers
set text [read_text $verilog_file]
set tokens {}
set lines {}
set line_number 1
set position 0
set length [string length $text]
set patterns {
    {^\s+}
    {^/\*.*?\*/}
    {^//[^\n]*}
    {^\\\S+}
    {^[A-Za-z_][A-Za-z0-9_$]*}
    {^[0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+}
    {^[0-9]+}
    {^[()\[\]:;,.={}]}
}
while {$position < $length} {
    set rest [string range $text $position end]
    set matched ""
    foreach pattern $patterns {
        if {[regexp $pattern $rest matched]} {
            break
        }
    }
    if {$matched eq ""} {
        fail "$verilog_file:$line_number: unparsed text '[lindex [split $rest \n] 0]'"
    }
    if {![regexp {^\s} $matched] && ![regexp {^/[*/]} $matched]} {
        lappend tokens $matched
        lappend lines $line_number
    }
    incr line_number [regexp -all {\n} $matched]
    incr position [string length $matched]
}
lappend tokens <eof>
lappend lines $line_number

set cursor 0

proc peek {} {
    return [lindex $::tokens $::cursor]
}

proc here {} {
    return "$::verilog_file:[lindex $::lines $::cursor]"
}

proc take {{expected ""}} {
    set token [lindex $::tokens $::cursor]
    if {$expected ne "" && $token ne $expected} {
        fail "[here]: expected '$expected', found '$token'"
    }
    incr ::cursor
    return $token
}

proc identifier {} {
    set token [take]
    if {![regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} $token]} {
        fail "[here]: expected a name, found '$token'"
    }
    return [string trimleft $token \\]
}

proc number {} {
    set token [take]
    if {![string is digit -strict $token]} {
        fail "[here]: expected a number, found '$token'"
    }
    return $token
}

# net bits, most significant first
proc range_bits {name msb lsb} {
    set bits {}
    set step [expr {$msb >= $lsb ? -1 : 1}]
    for {set index $msb} {1} {incr index $step} {
        lappend bits "$name\[$index\]"
        if {$index == $lsb} {
            break
        }
    }
    return $bits
}

proc declared_bits {name} {
    if {![dict exists $::ranges $name]} {
        fail "$::where: undeclared net '$name'"
    }
    set range [dict get $::ranges $name]
    if {$range eq ""} {
        return [list $name]
    }
    return [range_bits $name {*}$range]
}

proc constant_bits {token} {
    if {![regexp {^([0-9]+)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ_]+)$} $token -> width base digits]} {
        fail "$::where: bad constant '$token'"
    }
    set digits [string map {_ ""} $digits]
    if {[regexp {[xXzZ]} $digits]} {
        fail "$::where: undefined constant '$token'"
    }
    switch -nocase $base {
        b {set value [expr "0b$digits"]}
        o {set value [expr "0o$digits"]}
        d {set value [expr {$digits}]}
        h {set value [expr "0x$digits"]}
    }
    set bits {}
    for {set index [expr {$width - 1}]} {$index >= 0} {incr index -1} {
        lappend bits [expr {($value >> $index) & 1 ? "1'b1" : "1'b0"}]
    }
    return $bits
}

# expressions are kept as terms and expanded to bits once every net is declared
proc expression {} {
    set token [peek]
    if {$token eq "\{"} {
        take
        set terms [expression]
        while {[peek] eq ","} {
            take
            lappend terms {*}[expression]
        }
        take "\}"
        return $terms
    }
    set where [here]
    if {[regexp {^[0-9]+'} $token]} {
        return [list [list constant [take] $where]]
    }
    set name [identifier]
    if {[peek] ne "\["} {
        return [list [list net $name $where]]
    }
    take "\["
    set msb [number]
    set lsb $msb
    if {[peek] eq ":"} {
        take
        set lsb [number]
    }
    take "\]"
    return [list [list select $name $where $msb $lsb]]
}

proc expand {terms} {
    set bits {}
    foreach term $terms {
        lassign $term kind value ::where msb lsb
        switch $kind {
            constant {lappend bits {*}[constant_bits $value]}
            net {lappend bits {*}[declared_bits $value]}
            select {
                declared_bits $value
                lappend bits {*}[range_bits $value $msb $lsb]
            }
        }
    }
    return $bits
}

# alias sets
set parent [dict create]

proc root {bit} {
    while {[dict exists $::parent $bit] && [dict get $::parent $bit] ne $bit} {
        set bit [dict get $::parent $bit]
    }
    return $bit
}

proc join_bits {left right} {
    set left [root $left]
    set right [root $right]
    if {$left eq $right} {
        return
    }
    if {[rank $left] == 2 && [rank $right] == 2} {
        fail "constants $left and $right are joined"
    }
    # constants and ports win, so that they name the joined net
    if {[rank $right] > [rank $left]} {
        dict set ::parent $left $right
    } else {
        dict set ::parent $right $left
    }
}

proc rank {bit} {
    if {[string match "1'b*" $bit]} {
        return 2
    }
    if {[lsearch -exact $::port_bits $bit] >= 0} {
        return 1
    }
    return 0
}

# module
set ranges [dict create]
set port_names {}
set port_bits {}
set directions [dict create]
set instances {}
set where ""

take module
set module_name [identifier]
if {$module_name ne $top} {
    fail "[here]: module '$module_name', expected '$top'"
}
take "("
while {[peek] ne ")"} {
    lappend port_names [identifier]
    if {[peek] eq ","} {
        take
    }
}
take ")"
take ";"

while {[peek] ne "endmodule"} {
    set keyword [peek]
    switch -- $keyword {
        input - output - inout - wire {
            take
            set range ""
            if {[peek] eq "\["} {
                take
                set msb [number]
                take ":"
                set lsb [number]
                take "\]"
                set range [list $msb $lsb]
            }
            while 1 {
                set name [identifier]
                dict set ranges $name $range
                if {$keyword ne "wire"} {
                    dict set directions $name $keyword
                }
                if {[peek] ne ","} {
                    break
                }
                take
            }
            take ";"
        }
        assign {
            take
            set where [here]
            set left [expression]
            take "="
            set right [expression]
            take ";"
            lappend assignments [list $where $left $right]
        }
        <eof> {
            fail "[here]: no endmodule"
        }
        default {
            set cell [identifier]
            if {![dict exists $kit_ports $cell]} {
                fail "[here]: cell '$cell' has no netlist in the kit"
            }
            set instance [identifier]
            set pins [dict create]
            take "("
            while {[peek] ne ")"} {
                take "."
                set pin [identifier]
                take "("
                if {[peek] eq ")"} {
                    set terms {}
                } else {
                    set terms [expression]
                }
                take ")"
                dict set pins $pin $terms
                if {[peek] eq ","} {
                    take
                }
            }
            take ")"
            take ";"
            lappend instances [list $cell $instance $pins [here]]
        }
    }
}
take endmodule
if {[peek] ne "<eof>"} {
    fail "[here]: text after endmodule"
}

foreach name $port_names {
    if {![dict exists $directions $name]} {
        fail "port '$name' has no direction"
    }
    lappend port_bits {*}[declared_bits $name]
}
if {[info exists assignments]} {
    foreach item $assignments {
        lassign $item where left right
        set left [expand $left]
        set right [expand $right]
        if {[llength $left] != [llength $right]} {
            fail "$where: assignment of [llength $right] bits to [llength $left]"
        }
        foreach bit_left $left bit_right $right {
            join_bits $bit_left $bit_right
        }
    }
}

# pins to single bits
set mapped {}
foreach item $instances {
    lassign $item cell instance pins where
    set bits_of_pins [dict create]
    dict for {pin terms} $pins {
        set bits [expand $terms]
        if {[llength $bits] > 1} {
            fail "$where: pin $pin of $instance has [llength $bits] bits"
        }
        dict set bits_of_pins $pin [lindex $bits 0]
    }
    lappend mapped [list $cell $instance $bits_of_pins]
}
set instances $mapped

# spice names
set spice_names [dict create]
set used_names [dict create vdd 1 vss 1]

proc spice_name {bit} {
    set bit [root $bit]
    if {$bit eq "1'b1"} {
        return vdd
    }
    if {$bit eq "1'b0"} {
        return vss
    }
    if {[dict exists $::spice_names $bit]} {
        return [dict get $::spice_names $bit]
    }
    set name [regsub -all {[^A-Za-z0-9_]} [string map {\[ _ \] ""} $bit] _]
    if {[dict exists $::used_names [string tolower $name]]} {
        fail "net '$bit' collides with another as '$name'"
    }
    dict set ::used_names [string tolower $name] 1
    dict set ::spice_names $bit $name
    return $name
}

set port_spice {}
foreach bit $port_bits {
    set joined [root $bit]
    if {$joined ne $bit} {
        if {[rank $joined] == 2} {
            fail "port '$bit' is tied to a constant"
        }
        fail "ports '$bit' and '$joined' are the same net"
    }
    lappend port_spice [spice_name $bit]
}

set output [list "* $top on sky130_fd_sc_hd, from $verilog_file"]
lappend output ".subckt $top [join $port_spice] vdd vss"
set floating 0
foreach item $instances {
    lassign $item cell instance pins
    set nodes {}
    foreach port [dict get $kit_ports $cell] {
        if {[dict exists $supply_map $port]} {
            lappend nodes [dict get $supply_map $port]
        } elseif {[dict exists $pins $port] && [dict get $pins $port] ne ""} {
            lappend nodes [spice_name [dict get $pins $port]]
            dict unset pins $port
        } elseif {$port in $output_pins} {
            dict unset pins $port
            lappend nodes [spice_name "open_[incr floating]"]
        } else {
            fail "input $port of $instance ($cell) is not connected"
        }
    }
    if {[dict size $pins] > 0} {
        fail "$instance ($cell) has no pin [lindex [dict keys $pins] 0] in the kit"
    }
    set instance_name [regsub -all {[^A-Za-z0-9_]} $instance _]
    lappend output "x$instance_name [join $nodes] $cell"
}
lappend output ".ends $top"

set channel [open $spice_file w]
puts $channel [join $output \n]
close $channel
puts "to_spice: [llength $instances] cells written to $spice_file"
