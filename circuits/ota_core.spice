* Residue amplifier core: folded-cascode OTA with its two-path CMFB
.subckt ota_core vip vin vop von vcm ibn ibnc ibp ibpc vdd vss
Xamp vip vin vop von ibn ibnc ibp ibpc vpf vtc vdd vss ota
Xcmfb vop von vcm ibn ibnc ibp ibpc vpf vtc vdd vss cmfb
.ends ota_core
