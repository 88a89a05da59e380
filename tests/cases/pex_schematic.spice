* pex post-processing case: schematic (simulation form) of a 2-rppd + transmission-gate probe
* pins: A B Y G GB VDD VSS
.subckt probe A B Y G GB
+ VDD VSS
XR1 A M VSS rppd w=1u l=2u b=0 m=1
XR2 M B VSS rppd w=1u l=2u b=0 m=1
XMN M G Y VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP M GB Y VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends probe
