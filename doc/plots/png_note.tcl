# Comment in a PNG file, as a tEXt chunk after the header

if {$argc != 2} {
    puts stderr "usage: tclsh doc/plots/png_note.tcl FILE TEXT"
    exit 2
}
lassign $argv path note

set in [open $path rb]
set data [read $in]
close $in

# Signature, then the IHDR chunk of 13 bytes with its length, type and CRC
set signature [binary format H* 89504e470d0a1a0a]
if {[string range $data 0 7] ne $signature || [string range $data 12 15] ne "IHDR"} {
    error "$path is not a PNG file"
}
set headerEnd [expr {8 + 4 + 4 + 13 + 4}]

set body "tEXtComment\0[encoding convertto iso8859-1 $note]"
set chunk [binary format I [expr {[string length $body] - 4}]]
append chunk $body [binary format I [zlib crc32 $body]]

set out [open $path wb]
puts -nonewline $out [string range $data 0 $headerEnd-1]$chunk[string range $data $headerEnd end]
close $out
