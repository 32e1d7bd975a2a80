.subckt trim_inv vdd vss in out
XP out in vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; static, drives 48u of hv gate; l 0.5u for sleep leakage
XN out in vss vss sg13_lv_nmos w=0.3u l=0.5u
.ends trim_inv
