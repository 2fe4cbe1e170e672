.subckt ldo_core vin vss
* ldo_core, extracted by the project
X0 vin vss vss vss sg13_hv_nmos w=1u l=1u
.ends
