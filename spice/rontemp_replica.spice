.subckt rontemp_replica vdd vss cp cn iref_ri iref_rc rep_rst rep_int rep_conn swap cal_en
+ trim0 trim1 trim2 trim3 trim4 ibq7 ibq8 ibq9 ibq10 ib_rint

* CONTROL GATES
XNcal calb cal_en vss vss sg13_hv_nmos w=0.5u l=0.5u
XPcal calb cal_en vdd vdd sg13_hv_pmos w=1u l=0.5u
XNswp swapb swap vss vss sg13_hv_nmos w=0.5u l=0.5u
XPswp swapb swap vdd vdd sg13_hv_pmos w=1u l=0.5u
XNinta intb rep_int intm vss sg13_hv_nmos w=1u l=0.5u
XNintb intm cal_en vss vss sg13_hv_nmos w=1u l=0.5u
XPinta intb rep_int vdd vdd sg13_hv_pmos w=1u l=0.5u
XPintb intb cal_en vdd vdd sg13_hv_pmos w=1u l=0.5u
XNintg g_int_n intb vss vss sg13_hv_nmos w=0.5u l=0.5u
XPintg g_int_n swap intnm vdd sg13_hv_pmos w=2u l=0.5u
XNidmpa g_idump rep_int vss vss sg13_hv_nmos w=0.5u l=0.5u
XNidmpb g_idump calb vss vss sg13_hv_nmos w=0.5u l=0.5u
XPidmpa idmpm rep_int vdd vdd sg13_hv_pmos w=2u l=0.5u
XPidmpb g_idump calb idmpm vdd sg13_hv_pmos w=2u l=0.5u
XNcona conb rep_conn conm vss sg13_hv_nmos w=1u l=0.5u
XNconb conm cal_en vss vss sg13_hv_nmos w=1u l=0.5u
XPcona conb rep_conn vdd vdd sg13_hv_pmos w=1u l=0.5u
XPconb conb cal_en vdd vdd sg13_hv_pmos w=1u l=0.5u
XNstra g_str conb vss vss sg13_hv_nmos w=0.5u l=0.5u
XNstrb g_str swap vss vss sg13_hv_nmos w=0.5u l=0.5u
XPstra strm conb vdd vdd sg13_hv_pmos w=2u l=0.5u
XPstrb g_str swap strm vdd sg13_hv_pmos w=2u l=0.5u
XNswxa g_swp conb vss vss sg13_hv_nmos w=0.5u l=0.5u
XNswxb g_swp swapb vss vss sg13_hv_nmos w=0.5u l=0.5u
XPswxa swxm conb vdd vdd sg13_hv_pmos w=2u l=0.5u
XPswxb g_swp swapb swxm vdd sg13_hv_pmos w=2u l=0.5u
XNqdmpa g_qdump rep_conn vss vss sg13_hv_nmos w=0.5u l=0.5u
XNqdmpb g_qdump calb vss vss sg13_hv_nmos w=0.5u l=0.5u
XPqdmpa qdmpm rep_conn vdd vdd sg13_hv_pmos w=2u l=0.5u
XPqdmpb g_qdump calb qdmpm vdd sg13_hv_pmos w=2u l=0.5u

* INTEGRATION WINDOW
* Outside the window the sink is dumped into dmp, held at the common mode, so that the sink's
* drain does not move when the window opens and brings no charge into the integrator. The
* second search integrates into rp (SECOND SEARCH below).
XSI1 rn g_int_n iint vss sg13_hv_nmos w=2u l=0.5u
XSI2 dmp g_idump iint vss sg13_hv_nmos w=2u l=0.5u

* DUMP NODE
* XFD follows fg down by the Vgs that XFB has at the same density, so dmp sits at ibr, the
* reference of the common-mode loop. XFK keeps XFD conducting while the sink is in the window.
XFS fg qdm vdd vdd sg13_hv_pmos w=0.5u l=8u     ; 0.31 uA from the dummy unit's mirror
XFB fg fg ibr vss sg13_hv_nmos w=1.25u l=1u     ; a sixteenth of XFD
XFD vdd fg dmp vss sg13_hv_nmos w=20u l=1u      ; weak inversion with the dumped 5 uA, fg near 2.45 V
XFK dmp nb vss vss sg13_hv_nmos w=0.5u l=8u     ; 0.3 uA, keeps dmp defined inside the window
XFO fg calb vss vss sg13_hv_nmos w=0.5u l=0.5u  ; holds fg low after calibration

* CAPACITORS
* As in the main integrators, one instance for each part. The fixed part is half a trim step
* (21.7 fF) below the main integrators' and a further 88 fF below for the replica's own loads
* (common-mode sinks, window path, load stand-ins, and the I_ref/2 copy's drain, wire and
* crossing switches, which follow the node while the window is open), set from the replica
* bench at tt.
XCP rp vss cap_cmim w=35.87u l=35.87u         ; 1.936 pF
XCN rn vss cap_cmim w=35.87u l=35.87u

* TRIM ARRAY
XTP0 rp bp0 cap_cmim w=5.325u l=5.325u        ; 43.4 fF
XTN0 rn bn0 cap_cmim w=5.325u l=5.325u
XTP1 rp bp1 cap_cmim w=7.555u l=7.555u        ; 86.8 fF
XTN1 rn bn1 cap_cmim w=7.555u l=7.555u
XTP2 rp bp2 cap_cmim w=10.705u l=10.705u      ; 174 fF
XTN2 rn bn2 cap_cmim w=10.705u l=10.705u
XTP3 rp bp3 cap_cmim w=15.16u l=15.16u        ; 347 fF
XTN3 rn bn3 cap_cmim w=15.16u l=15.16u
XTP4 rp bp4 cap_cmim w=21.465u l=21.465u      ; 695 fF
XTN4 rn bn4 cap_cmim w=21.465u l=21.465u

* LOADS OF INTEGRATOR 1
* Each node carries what an integrator 1 node carries besides its converters: the feedback
* switch and its dummy, the front end sink's drain and about 150 um of wire.
XLDP1 rp vss dls vss sg13_hv_nmos w=4u l=0.45u   ; feedback switch, off
XLDN1 rn vss dls vss sg13_hv_nmos w=4u l=0.45u
XLDP2 rp vss rp vss sg13_hv_nmos w=4u l=0.45u    ; switch dummy
XLDN2 rn vss rn vss sg13_hv_nmos w=4u l=0.45u
XLDP3 rp vss vss vss sg13_hv_nmos w=8u l=1u ng=2 ; front end sink cascode
XLDN3 rn vss vss vss sg13_hv_nmos w=8u l=1u ng=2
XLDP4 rp vss cap_cmim w=3.12u l=3.12u          ; 15 fF of wire
XLDN4 rn vss cap_cmim w=3.12u l=3.12u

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
XRS rp rep_rst rn vss sg13_hv_nmos w=4u l=0.5u    ; low Ron at 1.5 V with a 3.0 V gate, two-clock reset

* CMFB REFERENCE AND BIAS
XSWB ib_rint cal_en ibr vss sg13_hv_nmos w=4u l=0.5u     ; opens the bias when calibration ends
XOFB nb calb vss vss sg13_hv_nmos w=0.5u l=0.5u
* XRREF is 7 um shorter than XFB's added 0.31 uA alone asks for, which brings the replica's common
* mode to within 4 mV of integrator 1's except hot at 3.0 V. The quad units' gm follows their input
* level when cold.
XRREF ibr nb vss rppd w=0.5u l=210u            ; lifts the reference to about 1.5 V
XMB nb nb vss vss sg13_hv_nmos w=8u l=8u
XLK ibr vss vdd vdd sg13_hv_pmos w=0.5u l=400u  ; 0.1 uA, a path for the bias string at zero current

* CMFB AMPLIFIER
* Each sense device has its own resistor so that the sum stays linear with 0.3 V on each node.
XMT tail nb vss vss sg13_hv_nmos w=4u l=8u    ; half of ib
XMSP dl rp sp vss sg13_hv_nmos w=4u l=2u
XMSN dl rn sn vss sg13_hv_nmos w=4u l=2u
XRSP sp tail vss rppd w=0.5u l=960u           ; 500 kOhm, sets 4 uS for the loop
XRSN sn tail vss rppd w=0.5u l=960u
XMRF cmo ibr sr vss sg13_hv_nmos w=8u l=2u     ; reference side, twice the sense device
XRRF sr tail vss rppd w=0.5u l=480u
XPL dl dl vdd vdd sg13_hv_pmos w=2u l=4u
XPR cmo dl vdd vdd sg13_hv_pmos w=2u l=4u

XOFC cmo cal_en vdd vdd sg13_hv_pmos w=0.5u l=0.5u     ; holds the common-mode sources off

* LOOP COMPENSATION
* The output nodes are the dominant pole, so the amplifier output needs a zero: Rz sets the
* proportional gain, Cc gives the integral path its infinite DC gain.
XRZ cmo cz vss rppd w=0.5u l=1050u            ; 550 kOhm
XCC vdd cz cap_cmim w=31.6u l=31.6u           ; 1.5 pF, zero a fifth of the 1 MHz crossover

* COMMON-MODE SOURCES
* The replica has no other DC load, so each node gets its own 2.5 uA sink for the loop to work against.
XMKP rp nb vss vss sg13_hv_nmos w=4u l=8u
XMKN rn nb vss vss sg13_hv_nmos w=4u l=8u
XPP rp cmo ppr vdd sg13_hv_pmos w=20u l=1u     ; as in the main integrators, so the loop matches
XRPP vdd ppr vss rppd w=0.5u l=87u
XPN rn cmo pnr vdd sg13_hv_pmos w=20u l=1u
XRPN vdd pnr vss rppd w=0.5u l=87u

* REPLICA QUAD CELL
* Four converter units as in VCVCC_a; each bias is opened when calibration ends. A fifth unit,
* biased while calibrating and dumping its output to vdd, stands for VCVCC_p on integrator 1.
XQS0 ibq7 cal_en qb0 vss sg13_hv_nmos w=2u l=0.5u
XQO0 qb0 calb vss vss sg13_hv_nmos w=0.5u l=0.5u
XQ0 vdd vss rp rn qp qn qb0 rontemp_vcvcc
XQS1 ibq8 cal_en qb1 vss sg13_hv_nmos w=2u l=0.5u
XQO1 qb1 calb vss vss sg13_hv_nmos w=0.5u l=0.5u
XQ1 vdd vss rp rn qp qn qb1 rontemp_vcvcc
XQS2 ibq9 cal_en qb2 vss sg13_hv_nmos w=2u l=0.5u
XQO2 qb2 calb vss vss sg13_hv_nmos w=0.5u l=0.5u
XQ2 vdd vss rp rn qp qn qb2 rontemp_vcvcc
XQS3 ibq10 cal_en qb3 vss sg13_hv_nmos w=2u l=0.5u
XQO3 qb3 calb vss vss sg13_hv_nmos w=0.5u l=0.5u
XQ3 vdd vss rp rn qp qn qb3 rontemp_vcvcc
XQD vdd vss rp rn vdd vdd qbd rontemp_vcvcc
XQDN qdm nb vss vss sg13_hv_nmos w=4u l=8u      ; half of ib, the unit bias
XQDD qdm qdm vdd vdd sg13_hv_pmos w=2u l=4u
XQDP qbd qdm vdd vdd sg13_hv_pmos w=2u l=4u
XQDO qbd calb vss vss sg13_hv_nmos w=0.5u l=0.5u

* COMPARATOR CONNECTION
* Gain too high must give bit 1, so qn goes to cn and the first search's reference to cp. In the
* second search rp falls instead of rn, so the quad outputs keep their sides and the reference
* goes to cn; that search reads bit 1 as gain too low.
XCQ1 cn g_conn qn vss sg13_hv_nmos w=4u l=0.5u
XCQ2 cp g_conn qp vss sg13_hv_nmos w=4u l=0.5u
XCR1 cp g_str icmp vss sg13_hv_nmos w=2u l=0.5u
XCQ3 cp vss qn vss sg13_hv_nmos w=4u l=0.5u      ; off, keeps each input's load as before
XCQ4 cn vss qp vss sg13_hv_nmos w=4u l=0.5u
XCR2 cn g_swp icmp vss sg13_hv_nmos w=2u l=0.5u
XCQ5 vdd g_qdump qn vss sg13_hv_nmos w=4u l=0.5u
XCQ6 vdd g_qdump qp vss sg13_hv_nmos w=4u l=0.5u
XCR3 vdd g_qdump icmp vss sg13_hv_nmos w=2u l=0.5u

* SECOND SEARCH
* The second search swaps the two I_ref/2 copies at the inputs and integrates into rp. The copy
* ratio, the quad cell's offset and the comparator's offset then change sign between the two
* searches and drop out of their mean. These devices come last so that every device above keeps
* its mismatch draw.
* copy crossing, static during each search
XXI1 iint swapb iref_ri vss sg13_hv_nmos w=2u l=0.5u
XXC1 icmp swapb iref_rc vss sg13_hv_nmos w=2u l=0.5u
XXI2 iint swap iref_rc vss sg13_hv_nmos w=2u l=0.5u
XXC2 icmp swap iref_ri vss sg13_hv_nmos w=2u l=0.5u
* window into rn, first search: g_int_n = not (intb or swap)
XNintn g_int_n swap vss vss sg13_hv_nmos w=0.5u l=0.5u
XPintn intnm intb vdd vdd sg13_hv_pmos w=2u l=0.5u
* window into rp, second search
XNintpa g_int_p intb vss vss sg13_hv_nmos w=0.5u l=0.5u
XNintpb g_int_p swapb vss vss sg13_hv_nmos w=0.5u l=0.5u
XPintpa intpm intb vdd vdd sg13_hv_pmos w=2u l=0.5u
XPintpb g_int_p swapb intpm vdd sg13_hv_pmos w=2u l=0.5u
XSI3 rp g_int_p iint vss sg13_hv_nmos w=2u l=0.5u
* quad outputs to the comparator in both searches
XNcong g_conn conb vss vss sg13_hv_nmos w=0.5u l=0.5u
XPcong g_conn conb vdd vdd sg13_hv_pmos w=1u l=0.5u
.ends rontemp_replica
