* Llacyra MDAC: Cs, Cf and CH of one 1.5-bit cyclic stage, with its switches

* signal transmission gate, 0.4 to 1.4 V
* NMOS carries mid-rail at ss_cold (about 0.8 kOhm), PMOS the top of the swing
.subckt mdac_tg a b on onb vdd vss
XMN a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mdac_tg

* summing-node switch near 0.9 V
* L = 0.5 um keeps LVT leakage off the held charge; under 5 kOhm at ss_cold from 0.85 to 0.95 V
.subckt mdac_swx a b on vss
XMN a on b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends mdac_swx

* VCM switch
* top plates sample through it, so L = 0.5 um and modest W for low charge injection
.subckt mdac_swc a b on vss
XMN a on b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends mdac_swc

* VREFP leg, 1.3 V: PMOS alone has 1.3 V of drive; LVT PMOS needs L >= 0.35 um
.subckt mdac_swp a b onb vdd
XMP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mdac_swp

* VREFN leg, 0.5 V: NMOS alone has 1.2 V of drive
.subckt mdac_swr a b on vss
XMN a on b vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends mdac_swr

* one half: p half uses input inp, summing node xp (OTA vin) and output vop
* the DAC legs are swapped between halves by the drivers, so both halves are the same circuit
.subckt mdac_half in x out vcm vrefp vrefn tap tv tx bi bib bt btb bso bsob bfo bfob dp_b dn dz bfc hv hx xo xob vdd vss

* capacitors, MIM top plate (c0) on the summing side
* Cs = Cf = 300 fF, CH = 600 fF: 2 fF/um2 on (w + 0.15)^2
XCS t bs sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCF t bf sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCH hb out sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17

* top plates
XSTV t vcm tv vss mdac_swc
XSTX t x tx vss mdac_swx

* Cs bottom plate: input, tap, output, DAC
XSSI bs in bi bib vdd vss mdac_tg
XSST bs tap bt btb vdd vss mdac_tg
XSSO bs out bso bsob vdd vss mdac_tg
XSDP bs vrefp dp_b vdd mdac_swp
XSDZ bs vcm dz vss mdac_swc
XSDN bs vrefn dn vss mdac_swr

* Cf bottom plate: input, tap, output, reset
XSFI bf in bi bib vdd vss mdac_tg
XSFT bf tap bt btb vdd vss mdac_tg
XSFO bf out bfo bfob vdd vss mdac_tg
XSFC bf vcm bfc vss mdac_swc

* CH plate B: VCM while sampling or loading, summing node while holding
XSHV hb vcm hv vss mdac_swc
XSHX hb x hx vss mdac_swx

* unity-gain reset of the OTA
XSXO x out xo xob vdd vss mdac_tg

* wire estimates: MIM bottom plates to substrate, summing and output nets
CWBS bs vss 6f
CWBF bf vss 6f
CWHB hb vss 4f
CWX x vss 15f
CWO out vss 30f
.ends mdac_half

.subckt mdac inp inn vcm vrefp vrefn tapp tapn xp xn vop von tv tx bi bib bt btb bso bsob bfo bfob dpp_b dnp dpn_b dnn dz bfc hv hx xo xob vdd vss
XP inp xp vop vcm vrefp vrefn tapp tv tx bi bib bt btb bso bsob bfo bfob dpp_b dnp dz bfc hv hx xo xob vdd vss mdac_half
XN inn xn von vcm vrefp vrefn tapn tv tx bi bib bt btb bso bsob bfo bfob dpn_b dnn dz bfc hv hx xo xob vdd vss mdac_half
.ends mdac
