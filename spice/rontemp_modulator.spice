* Second-order switched-current modulator: integrators, converters, comparator and switch

.subckt rontemp_modulator vdd vss clk rst_int run trim0 trim1 trim2 trim3 trim4
+ i1p i1n iref_d1 iref_d2 iref_dc ibq0 ibq1 ibq2 ibq3 ibq4 ibq5 ibq6 ibq7 ibq8
+ ib_int1 ib_int2 ib_cmp ib_sw cp cn d db

* INTEGRATORS
xint1 vdd vss i1p i1n rst_int trim0 trim1 trim2 trim3 trim4 ib_int1 rontemp_integrator
xint2 vdd vss i2p i2n rst_int trim0 trim1 trim2 trim3 trim4 ib_int2 rontemp_integrator

* VCVCC_A, V1 INTO INTEGRATOR 2
xa0 vdd vss i1p i1n i2p i2n ibq0 rontemp_vcvcc
xa1 vdd vss i1p i1n i2p i2n ibq1 rontemp_vcvcc
xa2 vdd vss i1p i1n i2p i2n ibq2 rontemp_vcvcc
xa3 vdd vss i1p i1n i2p i2n ibq3 rontemp_vcvcc

* VCVCC_P AND VCVCC_2, PREDICTION INTO THE COMPARATOR
* One unit on V1 against four on V2 weighs x1 at a/2 for a sample near mid-clock
xp0 vdd vss i1p i1n cp cn ibq4 rontemp_vcvcc
xq0 vdd vss i2p i2n cp cn ibq5 rontemp_vcvcc
xq1 vdd vss i2p i2n cp cn ibq6 rontemp_vcvcc
xq2 vdd vss i2p i2n cp cn ibq7 rontemp_vcvcc
xq3 vdd vss i2p i2n cp cn ibq8 rontemp_vcvcc

* COMPARATOR AND FEEDBACK SWITCH
xcmp vdd vss clk cp cn d db ib_cmp rontemp_comparator
xdac vdd vss d db run iref_d1 iref_d2 iref_dc i1p i1n i2p i2n cp cn ib_sw rontemp_dacswitch

* WIRE LOADS
* Estimates for a 300 um x 200 um block
* V1 runs to integrator 1, four VCVCC_a units, VCVCC_p and the switch: about 150 um
cw_i1p i1p vss 15f
cw_i1n i1n vss 15f
* V2 runs to integrator 2, four VCVCC_a outputs, four VCVCC_2 units and the switch: about 150 um
cw_i2p i2p vss 15f
cw_i2n i2n vss 15f
* comparator inputs collect five converters and the switch copy: about 200 um
cw_cp cp vss 20f
cw_cn cn vss 20f
* decision to the switch drivers: about 100 um
cw_d d vss 10f
cw_db db vss 10f
.ends rontemp_modulator
