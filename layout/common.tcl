# Helpers of the layout scripts: painting, placing the kit's generators,
# labels, vias, and boxes added to a written GDS. The script sets top to its
# cell before it sources this file.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
    paint $layer
}

proc stack {layers x1 y1 x2 y2} {
    foreach layer $layers { rect $layer $x1 $y1 $x2 $y2 }
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Each generator call places an instance at the box; keep the cell and drop the instance
proc generate {device args} {
    box 0 0 0 0
    set known [cellname list children $::top]
    magic::gencell sg13g2::$device generated {*}$args
    foreach child [cellname list children $::top] {
        if {$child ni $known} { set cell $child }
    }
    select cell generated
    delete
    return $cell
}

proc label_on {name layer x1 y1 x2 y2 {port 0}} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# Vias are 0.2 um squares, because Magic cuts no via from a smaller area
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Magic writes rppd without EXTBlock (111/0). The rectangles are added to a
# structure of the written GDS, just before its ENDSTR record.
# Metal1 of a minimum inverter drawn with its NMOS at yn and PMOS at yp:
# both drains east to the riser, and the gate strap between the two gates
proc inverter_straps {x yn yp riser gate_n gate_p} {
    rect metal1 [expr {$x + 0.255}] [expr {$yn - 0.08}] [expr {$riser + 0.13}] [expr {$yn + 0.08}]
    rect metal1 [expr {$x + 0.255}] [expr {$yp - 0.08}] [expr {$riser + 0.13}] [expr {$yp + 0.08}]
    rect metal1 [expr {$riser - 0.13}] [expr {$yn - 0.08}] [expr {$riser + 0.13}] [expr {$yp + 0.08}]
    rect metal1 [expr {$x - 0.13}] $gate_n [expr {$x + 0.13}] $gate_p
}

proc gds_real {bytes} {
    binary scan $bytes Wu word
    set first [expr {$word >> 56}]
    set mantissa [expr {$word & 0xffffffffffffff}]
    set value [expr {$mantissa / double(1 << 56) * pow(16, ($first & 0x7f) - 64)}]
    expr {($first & 0x80) ? -$value : $value}
}

proc gds_add_boxes {file cell layer datatype boxes} {
    set channel [open $file rb]
    set data [read $channel]
    close $channel

    set offset 0
    set in_cell 0
    set end -1
    while {$offset < [string length $data]} {
        binary scan $data @${offset}Sucu length type
        if {$length < 4} { break }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        if {$type == 0x03} { set micron_per_unit [expr {[gds_real [string range $body 8 15]] * 1e6}] }
        if {$type == 0x06} { set in_cell [expr {[string trimright $body "\0"] eq $cell}] }
        if {$type == 0x07 && $in_cell} { set end $offset; break }
        incr offset $length
    }
    if {$end < 0} { error "no structure $cell in $file" }

    set records ""
    foreach box $boxes {
        lassign [lmap value $box {expr {round($value / $micron_per_unit)}}] x1 y1 x2 y2
        append records [binary format SS 4 0x0800]
        append records [binary format SSS 6 0x0d02 $layer]
        append records [binary format SSS 6 0x0e02 $datatype]
        append records [binary format SSI10 44 0x1003 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
        append records [binary format SS 4 0x1100]
    }
    set channel [open $file wb]
    puts -nonewline $channel [string range $data 0 [expr {$end - 1}]]$records[string range $data $end end]
    close $channel
}
