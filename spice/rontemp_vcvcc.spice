.subckt rontemp_vcvcc vdd vss inp inn outp outn ib

* BIAS
XMB ib ib vss vss sg13_hv_nmos w=8u l=8u       ; long for tail matching

* COMMON-MODE CORRECTION
* M5 and M6 are the tails of the two pairs of the quad. Both outputs together carry exactly their
* sum, so the common-mode output current does not move with the differential input.
* They are wide so that they stay saturated with s1 near 0.45 V. A tail near triode adds its
* output conductance to the cell's gm, and that share moves with process and temperature.
XM5 s1 ib vss vss sg13_hv_nmos w=8.8u l=8u     ; 1.1 x ib
XM6 s2 ib vss vss sg13_hv_nmos w=8.8u l=8u

* CROSS-COUPLED QUAD
* Two pairs with opposite 9:1 imbalance, each output collecting one large and one small device on
* the same input. The offset transfer curves of the pairs add to a gm that is flat over the swing.
XM3 outn inp s1 vss sg13_hv_nmos w=5.4u l=8u   ; nine times M2, moderate inversion keeps s1 near 0.45 V
XM2 outp inn s1 vss sg13_hv_nmos w=0.6u l=8u
XM4 outp inn s2 vss sg13_hv_nmos w=5.4u l=8u
XM1 outn inp s2 vss sg13_hv_nmos w=0.6u l=8u
.ends rontemp_vcvcc
