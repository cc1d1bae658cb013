extract path {@RUN@}
if {[catch {
    load {@MAG@}
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o {@NETLIST@}
} message]} {
    puts stderr "extraction failed: $message"
    exit 1
}
quit -noprompt
