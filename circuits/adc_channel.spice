* Llacyra channel: one cyclic stage with its amplifier, comparators, phases and drivers
.subckt adc_channel inp inn vcm vrefp vrefn r11 r10 r09 r08 r07 ibn ibnc ibp ibpc clk samp cal amp last frc fp up dn b vdd vss

* stage
XMDAC inp inn vcm vrefp vrefn r10 r08 xp xn vop von tv tx bi bib bt btb bso bsob bfo bfob dpp_b dnp dpn_b dnn dz bfc hv hx xo xob vdd vss mdac
XOTA xn xp vop von vop von vcm ibn ibnc ibp ibpc vdd vss ota_core

* comparators: up sees vop - von, dn sees von - vop
XUP vop von r11 r10 r09 r08 r07 cclk enm enb snorm szero splus_u sminus_u up b vdd vss comparator
XDN von vop r11 r10 r09 r08 r07 cclk enm enb snorm szero splus_d sminus_d dn bdn vdd vss comparator

* timing
XPH clk vdd vss clkb p1 p1e p2 p2e phases
XDRV p1 p1e p2 p2e clkb samp cal amp last frc fp up dn tv tx bi bib bt btb bso bsob bfo bfob dpp_b dnp dpn_b dnn dz bfc hv hx xo xob cclk enm enb snorm szero splus_u sminus_u splus_d sminus_d vdd vss drivers

* wire estimates: residue to the comparators, decisions and mode levels across the channel
CWVOP vop vss 20f
CWVON von vss 20f
CWUP up vss 15f
CWDN dn vss 15f
.ends adc_channel
