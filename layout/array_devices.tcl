# Unit-cell devices from the kit's own generators, one GDS per device

if {![info exists env(ARRAY_DEVICES)]} {
    puts stderr "ARRAY_DEVICES names no output folder"
    exit 1
}
set out $env(ARRAY_DEVICES)
file mkdir $out

# The long fingers carry met1 over a fifth of each contact strip (two fifths on the
# 5 um ones). Full-length met1 beside the gates put about 60 fF more on VGP and VGN.
set devices {
    pm  sky130_fd_pr__pfet_g5v0d10v5 {w 25 l 2 nf 2 viasrc 20 viadrn 20 botc 0 viagl 100}
    pc  sky130_fd_pr__pfet_g5v0d10v5 {w 5 l 1 nf 4 viasrc 40 viadrn 40 botc 0 viagl 100}
    ps  sky130_fd_pr__pfet_g5v0d10v5 {w 4 l 0.5 nf 1 botc 0 viagl 100}
    nm  sky130_fd_pr__nfet_g5v0d10v5 {w 10 l 1 nf 4 viasrc 20 viadrn 20 botc 0 viagr 100}
    nc  sky130_fd_pr__nfet_g5v0d10v5 {w 5 l 1 nf 2 viasrc 40 viadrn 40 botc 0 viagr 100}
    ns  sky130_fd_pr__nfet_g5v0d10v5 {w 2 l 0.5 nf 1 botc 0 viagr 100}
    rd  sky130_fd_pr__res_xhigh_po_1p41 {l 184.1 nx 1 guard 0}
    gsp sky130_fd_pr__nfet_g5v0d10v5 {w 0.42 l 1 nf 1 botc 0 viagr 100}
    gsn sky130_fd_pr__pfet_g5v0d10v5 {w 0.42 l 1 nf 1 botc 0 viagl 100}
}

foreach {name generator params} $devices {
    load gen_$name -force
    box 0 0 0 0
    eval magic::gencell sky130::$generator $name $params
    set cell [lindex [cellname list children gen_$name] 0]
    load $cell
    gds write $out/$name.gds
    puts "device $name $cell"
}
quit -noprompt
