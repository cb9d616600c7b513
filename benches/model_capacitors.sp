MDAC capacitors as the summing node sees them in the amplify phase, for the converter model

* Every switch is open and every plate is held by a source, so a source's
* current at the analysis frequency is the capacitance from the summing node
* to its plate, overlap of the open switches included. One half's summing
* node and top plate carry the drive in each analysis.
Vdd vdd 0 {vdd}
Vxp xp 0 dc 0.9 ac 1
Vxn xn 0 dc 0.9
Vtp xm.xp.t xp dc 0
Vtn xm.xn.t xn dc 0
Vbsp xm.xp.bs 0 dc 0.9
Vbfp xm.xp.bf 0 dc 0.9
Vbsn xm.xn.bs 0 dc 0.9
Vbfn xm.xn.bf 0 dc 0.9
Vhbp xm.xp.hb 0 dc 0.9
Vhbn xm.xn.hb 0 dc 0.9
Vop vop 0 dc 0.9
Von von 0 dc 0.9
Vin in 0 dc 0.9
Vvcm vcm 0 dc 0.9
Vrp vrefp 0 dc 1.3
Vrn vrefn 0 dc 0.5
Vtap tap 0 dc 0.9

* NMOS gates low, PMOS gates high
Voff off 0 dc 0
Voffb offb 0 dc {vdd}

Xm in in vcm vrefp vrefn tap tap xp xn vop von off off off offb off offb off offb off offb offb off offb off
+ off off off off off offb vdd 0 mdac

.control
set num_threads=1
op
ac lin 1 1meg 1meg
let omega = 2*pi*1meg
let cs_p = imag(i(vbsp))/omega
let cf_p = imag(i(vbfp) + i(vop))/omega
echo "cs_p = $&cs_p"
echo "cf_p = $&cf_p"
alter vxp ac = 0
alter vxn ac = 1
ac lin 1 1meg 1meg
let omega = 2*pi*1meg
let cs_n = imag(i(vbsn))/omega
let cf_n = imag(i(vbfn) + i(von))/omega
echo "cs_n = $&cs_n"
echo "cf_n = $&cf_n"
let ch_p_mim = @c.xm.xp.xch.c1[capacitance]
let ch_n_mim = @c.xm.xn.xch.c1[capacitance]
echo "ch_p = $&ch_p_mim"
echo "ch_n = $&ch_n_mim"

* MIM values of the instance, which the amplify deck's cell must match
let cs_p_mim = @c.xm.xp.xcs.c1[capacitance]
let cf_p_mim = @c.xm.xp.xcf.c1[capacitance]
let cs_n_mim = @c.xm.xn.xcs.c1[capacitance]
let cf_n_mim = @c.xm.xn.xcf.c1[capacitance]
echo "cs_p_mim = $&cs_p_mim"
echo "cf_p_mim = $&cf_p_mim"
echo "cs_n_mim = $&cs_n_mim"
echo "cf_n_mim = $&cf_n_mim"
.endc
.end
