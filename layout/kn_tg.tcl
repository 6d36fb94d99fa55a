# TG devices: 8 and 16 um fingers, one or two a device; ring contacts on the rail's side
cd $env(KN_BUILD)
foreach {name dev w l nf side} {
    kn_tgn nfet_01v8_lvt 8 0.15 1 viagt  kn_tgp pfet_01v8_lvt 16 0.35 1 viagb
    kn_tgn2 nfet_01v8_lvt 16 0.15 2 viagt  kn_tgp2 pfet_01v8_lvt 32 0.35 2 viagb} {
    load $name -silent
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__${dev}_defaults]
    dict set p w [expr {$w / double($nf)}]
    dict set p l $l
    dict set p nf $nf
    dict set p $side 100
    sky130::sky130_fd_pr__${dev}_draw $p
    save $name
    gds write $name.gds
}
quit -noprompt
