# Residue amplifier core drawn from the kit's generators, wired by coordinates

# W and L in um as in the schematic, fingers of each drawn part, parts
array set size {
    XB1 {1 0.5 1 1}      XB2 {2 2 1 1}       XB3 {0.42 8 1 1}
    XB4 {3 0.5 1 1}      XB5 {9 1.5 3 1}     XB6 {0.42 3 1 1}
    XM1 {12 0.5 2 2}     XM2 {12 0.5 2 2}    DM {6 0.5 2 1}
    XM3 {2 2 1 1}        XM4 {6 2 2 1}
    XM5 {54 1.5 18 1}    XM6 {54 1.5 18 1}    XM7 {12 0.5 6 1}    XM8 {12 0.5 6 1}
    XM9 {48 1 8 1}       XM10 {48 1 8 1}
    XM11 {12 1 4 1}      XM12 {12 1 4 1}     XM13 {12 2 6 1}     XM14 {12 2 6 1}
    XF1 {40 0.9 4 1}     XF2 {40 0.9 4 1}    XF3 {40 0.9 4 1}
    XF4 {1.5 0.5 1 1}    XF5 {1.5 0.5 1 1}   XF6 {1.5 0.5 1 1}
    XF7 {3 2 1 1}        XF8 {3 2 1 1}       XF9 {3 2 1 1}       XF10 {2 0.15 1 1}
    XT1 {1 0.5 1 1}      XT2 {2 2 1 1}       XT3 {4 12 1 1}      XT4 {4 12 1 1}
    XT5 {4 12 1 1}       XT6 {4 12 1 1}      XT7 {4 12 1 1}      XT8 {4 12 1 1}
    XD3 {8 10 1 2}       XD5 {8 10 1 2}      XD6 {8 10 1 2}      XD8 {8 10 1 2}
    DD {4 10 1 1}        XL1 {16 12 2 1}     XL2 {16 12 2 1}
    XD1 {9 1.5 3 1}      XD2 {9 1.5 3 1}
    XD4 {6 1.5 1 1}      XD9 {6 1.5 1 1}     XD7 {6 1.5 1 1}     XD10 {6 1.5 1 1}
    XK1 {2 1 1 1}        XK2 {2 1 1 1}       XK3 {2 1 1 1}       XK4 {2 1 1 1}
    XK5 {2 1 1 1}        XK6 {21 1.5 7 1}     XK7 {4 0.5 2 1}     XK8 {2 1 1 1}
}

# generator, then drain gate source body
array set device {
    XB1 {nfet_01v8 ibn ibnc nbias vss}         XB2 {nfet_01v8 nbias ibn vss vss}
    XB3 {nfet_01v8 ibnc ibnc vss vss}          XB4 {pfet_01v8 ibp ibpc pbias vdd}
    XB5 {pfet_01v8 pbias ibp vdd vdd}          XB6 {pfet_01v8 ibpc ibpc vdd vdd}
    XM1 {nfet_01v8_lvt fold_n vip tail vss}    XM2 {nfet_01v8_lvt fold_p vin tail vss}
    DM {nfet_01v8_lvt vss vss vss vss}
    XM3 {nfet_01v8 tail ibn vss vss}           XM4 {nfet_01v8_lvt tail vtc vss vss}
    XM5 {pfet_01v8 fold_p ibp vdd vdd}         XM6 {pfet_01v8 fold_n ibp vdd vdd}
    XM7 {pfet_01v8 fold_p vpf vdd vdd}         XM8 {pfet_01v8 fold_n vpf vdd vdd}
    XM9 {pfet_01v8 vop ibpc fold_p vdd}        XM10 {pfet_01v8 von ibpc fold_n vdd}
    XM11 {nfet_01v8 vop ibnc sink_p vss}       XM12 {nfet_01v8 von ibnc sink_n vss}
    XM13 {nfet_01v8 sink_p ibn vss vss}        XM14 {nfet_01v8 sink_n ibn vss vss}
    XF1 {nfet_03v3_nvt fsup svop fol_p vss}    XF2 {nfet_03v3_nvt fsup svon fol_n vss}
    XF3 {nfet_03v3_nvt fsup vcm fol_c vss}
    XF4 {nfet_01v8 fol_p ibnc fsk_p vss}       XF5 {nfet_01v8 fol_n ibnc fsk_n vss}
    XF6 {nfet_01v8 fol_c ibnc fsk_c vss}
    XF7 {nfet_01v8 fsk_p ibn vss vss}          XF8 {nfet_01v8 fsk_n ibn vss vss}
    XF9 {nfet_01v8 fsk_c ibn vss vss}          XF10 {pfet_01v8 fsup ibpc vdd vdd}
    XT1 {nfet_01v8 tail_bias ibnc tail_sink vss}
    XT2 {nfet_01v8 tail_sink ibn vss vss}
    XT3 {pfet_01v8 tail_bias tail_bias vdd vdd} XT4 {pfet_01v8 tail_bias tail_bias vdd vdd}
    XT5 {pfet_01v8 tail_a tail_bias vdd vdd}   XT6 {pfet_01v8 tail_a tail_bias vdd vdd}
    XT7 {pfet_01v8 tail_b tail_bias vdd vdd}   XT8 {pfet_01v8 tail_b tail_bias vdd vdd}
    XD3 {pfet_01v8_lvt sense mid_p tail_a tail_a}
    XD5 {pfet_01v8_lvt vtc mid_c tail_a tail_a}
    XD6 {pfet_01v8_lvt sense mid_n tail_b tail_b}
    XD8 {pfet_01v8_lvt vtc mid_c tail_b tail_b}
    DD {pfet_01v8_lvt vdd vdd vdd vdd}
    XL1 {nfet_01v8 sense sense vss vss}        XL2 {nfet_01v8 vtc sense vss vss}
    XD1 {pfet_01v8 tail_c ibp vdd vdd}         XD2 {pfet_01v8 tail_d ibp vdd vdd}
    XD4 {pfet_01v8_lvt fast mid_p tail_c vdd}  XD9 {pfet_01v8_lvt dump mid_c tail_c vdd}
    XD7 {pfet_01v8_lvt fast mid_n tail_d vdd}  XD10 {pfet_01v8_lvt dump mid_c tail_d vdd}
    XK8 {nfet_01v8 dump dump vss vss}          XK1 {nfet_01v8 fast fast vss vss}
    XK2 {nfet_01v8 vpf fast vss vss}           XK3 {nfet_01v8 vpf fast vss vss}
    XK4 {nfet_01v8 vpf fast vss vss}           XK5 {nfet_01v8 vpf fast vss vss}
    XK6 {pfet_01v8 vpf ibp vdd vdd}            XK7 {pfet_01v8 vpf vpf vdd vdd}
}

# split dividers in series segments, interleaved, and the MIM capacitors
set resistor_width 0.69
set resistor_length 1000
set resistor_segments 20
set resistors {XR1 {fol_p mid_p} XR2 {mid_p vss} XR3 {fol_n mid_n}
               XR4 {mid_n vss} XR5 {fol_c mid_c} XR6 {mid_c vss}}
array set capacitor {
    XC1 {17 17 fol_p mid_p}    XC2 {17 17 fol_n mid_n}
    XC3 {24 24 fol_c mid_c}    XC4 {22.36 22.36 vtc vss}
}

# Rows from the bottom. A name given twice or more is drawn in parts, in
# the order shown, so that XM1 XM2 XM2 XM1 is a common-centroid pair.
# Devices on the outputs and the fold nodes sit at the right ends of their
# rows, next to the trunks, to keep those nets short.
set rows {
    {XB2 XB1 XB3 XM3 XM4 XM13 XM14 DM XM1 XM2 XM2 XM1 DM XM11 XM12}
    {XB5 XB4 XB6 XF10 XM5 XM7 XM8 XM6 XM9 XM10}
    {XT1 XT2 XK8 XK1 XK2 XK3 XK4 XK5 XF4 XF6 XF5 XF7 XF9 XF8 XF3 XF1 XF2}
    {XL1 XL2 XD1 XD4 XD9 XD10 XD7 XD2 XK6 XK7}
    {XT3 XT5 XT7 XT8 XT6 XT4}
    {DD XD3 XD5 XD6 XD8 XD8 XD6 XD5 XD3 DD}
    resistors
    {XC1 XC3 XC2 XC4}
}

set ports {vip vin vop von svop svon vcm ibn ibnc ibp ibpc vdd vss}

# The inputs stay on their own short tracks and are labelled there. Run
# out to a trunk, vip took 13 fF from vop and the settled step came out
# 2 % high (extracted layout, signoff sim signoff/ota_core.toml settle
# --corner tt, 2026-12-25).
set local {vip vin}

# Every track and trunk lies between shields of vss. Without them the
# outputs took up to 21 fF from each other and from the bias lines, and
# the settling error at ss_hot rose by two thirds.
set shield vss

source [file join [file dirname [info script]] wiring.tcl]

draw ota_core build/layout
quit -noprompt
