* Residue amplifier core: folded-cascode OTA with its two-path CMFB
* The follower gates come out as svop and svon. The channel ties them to vop
* and von, and the loop bench breaks the common-mode loop there.
.subckt ota_core vip vin vop von svop svon vcm ibn ibnc ibp ibpc vdd vss
Xamp vip vin vop von ibn ibnc ibp ibpc vpf vtc vdd vss ota
Xcmfb svop svon vcm ibn ibnc ibp ibpc vpf vtc vdd vss cmfb
.ends ota_core
