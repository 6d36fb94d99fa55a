# TG devices, 4 fingers, unit and double gate; ring contacts on the rail's side
cd $env(KN_BUILD)
foreach {name dev w l side} {
    kn_tgn nfet_01v8_lvt 8 0.15 viagt  kn_tgp pfet_01v8_lvt 16 0.35 viagb
    kn_tgn2 nfet_01v8_lvt 16 0.15 viagt  kn_tgp2 pfet_01v8_lvt 32 0.35 viagb} {
    load $name -silent
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__${dev}_defaults]
    dict set p w [expr {$w / 4.0}]
    dict set p l $l
    dict set p nf 4
    dict set p $side 100
    sky130::sky130_fd_pr__${dev}_draw $p
    save $name
    gds write $name.gds
}
quit -noprompt
