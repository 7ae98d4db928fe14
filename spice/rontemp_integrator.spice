.subckt rontemp_integrator vdd vss outp outn rst trim0 trim1 trim2 trim3 trim4 ib

* CAPACITORS
* Grounded caps, top plate on the node and trim switches at the bottom plate to vss: the switches
* see the full vdd gate drive at any output level, and the caps give the common-mode loop its pole.
* Each part is one instance, since one instance of the whole area draws the same mismatch as its
* repeated units and each instance adds a node to the simulation.
XCP outp vss cap_cmim w=36.875u l=36.875u     ; 2.046 pF
XCN outn vss cap_cmim w=36.875u l=36.875u

* TRIM ARRAY
* Step 43.4 fF, 43.3 fF in effect with the switches. With about 0.46 pF of node loads, code 14 is
* the typical target and codes 2 to 29 cover the corners and crossings from -40 to 125 C.
XTP0 outp bp0 cap_cmim w=5.325u l=5.325u      ; 43.4 fF
XTN0 outn bn0 cap_cmim w=5.325u l=5.325u
XTP1 outp bp1 cap_cmim w=7.555u l=7.555u      ; 86.8 fF
XTN1 outn bn1 cap_cmim w=7.555u l=7.555u
XTP2 outp bp2 cap_cmim w=10.705u l=10.705u    ; 174 fF
XTN2 outn bn2 cap_cmim w=10.705u l=10.705u
XTP3 outp bp3 cap_cmim w=15.16u l=15.16u      ; 347 fF
XTN3 outn bn3 cap_cmim w=15.16u l=15.16u
XTP4 outp bp4 cap_cmim w=21.465u l=21.465u    ; 695 fF
XTN4 outn bn4 cap_cmim w=21.465u l=21.465u

* TRIM SWITCHES
* Widths follow the bit weight up to 2 um; wider switches would add their off-state junction
* capacitance in series with the unused bit.
XSP0 bp0 trim0 vss vss sg13_hv_nmos w=0.5u l=0.5u
XSN0 bn0 trim0 vss vss sg13_hv_nmos w=0.5u l=0.5u
XSP1 bp1 trim1 vss vss sg13_hv_nmos w=0.5u l=0.5u
XSN1 bn1 trim1 vss vss sg13_hv_nmos w=0.5u l=0.5u
XSP2 bp2 trim2 vss vss sg13_hv_nmos w=0.5u l=0.5u
XSN2 bn2 trim2 vss vss sg13_hv_nmos w=0.5u l=0.5u
XSP3 bp3 trim3 vss vss sg13_hv_nmos w=1u l=0.5u
XSN3 bn3 trim3 vss vss sg13_hv_nmos w=1u l=0.5u
XSP4 bp4 trim4 vss vss sg13_hv_nmos w=2u l=0.5u
XSN4 bn4 trim4 vss vss sg13_hv_nmos w=2u l=0.5u

* RESET
XRS outp rst outn vss sg13_hv_nmos w=4u l=0.5u    ; low Ron at 1.5 V with a 3.0 V gate, two-clock reset

* CMFB REFERENCE AND BIAS
XRREF ib nb vss rppd w=0.5u l=230u            ; lifts the reference to about 1.5 V
XMB nb nb vss vss sg13_hv_nmos w=8u l=8u
* ib hangs on the rppd and the diode alone, which carry nothing at zero bias, so the first
* operating point found no path from ib and XMRF's gate to ground. A 0.1 uA pull-up holds the string.
XLK ib vss vdd vdd sg13_hv_pmos w=0.5u l=400u  ; 0.1 uA, always on

* CMFB AMPLIFIER
* Each sense device has its own resistor so that the sum stays linear with 0.3 V on each node.
XMT tail nb vss vss sg13_hv_nmos w=4u l=8u    ; half of ib
XMSP dl outp sp vss sg13_hv_nmos w=4u l=2u
XMSN dl outn sn vss sg13_hv_nmos w=4u l=2u
XRSP sp tail vss rppd w=0.5u l=960u           ; 500 kOhm, sets 4 uS for the loop
XRSN sn tail vss rppd w=0.5u l=960u
XMRF cmo ib sr vss sg13_hv_nmos w=8u l=2u     ; reference side, twice the sense device
XRRF sr tail vss rppd w=0.5u l=480u
XPL dl dl vdd vdd sg13_hv_pmos w=2u l=4u
XPR cmo dl vdd vdd sg13_hv_pmos w=2u l=4u

* LOOP COMPENSATION
* The output nodes are the dominant pole, so the amplifier output needs a zero: Rz sets the
* proportional gain, Cc gives the integral path its infinite DC gain.
XRZ cmo cz vss rppd w=0.5u l=1050u            ; 550 kOhm
XCC vdd cz cap_cmim w=31.6u l=31.6u           ; 1.5 pF, zero a fifth of the 1 MHz crossover

* COMMON-MODE SOURCES
XPP outp cmo ppr vdd sg13_hv_pmos w=20u l=1u     ; low Vgs, 21 uA at ff_hot
XRPP vdd ppr vss rppd w=0.5u l=87u            ; 45 kOhm, 0.7 V at 16 uA, 0.6 pA/rtHz thermal
XPN outn cmo pnr vdd sg13_hv_pmos w=20u l=1u
XRPN vdd pnr vss rppd w=0.5u l=87u
.ends rontemp_integrator
