Ladder taps with references through 50 Ohm
Vref_p rp 0 1.3
Vref_n rn 0 0.5
Rp rp vrefp 50
Rn rn vrefn 50
Xl vrefp vrefn r11 r10 r09 r08 r07 0 ladder
.control
set num_threads=1
op
print v(r11) v(r10) v(r09) v(r08) v(r07)
let i_ladder = (v(rp)-v(vrefp))/50
print i_ladder
.endc
.end
