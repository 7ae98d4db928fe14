# Integrator bias string floated at the first operating point

- Failed: every deck holding rontemp_integrator (the stability bench first) warned "singular matrix:
  check node n.xcmfb_int1.xmrf.nsg13_hv_nmos#GP" and fell back to gmin stepping. A deck with only
  the integrator and its bench currents showed the same warning.
- Cause: ib, the gate of XMRF, hangs on the current source, the rppd XRREF and the diode XMB. At
  zero bias neither the rppd model nor the diode conducts, so the string ib, XRREF and nb has no
  path to ground in the first matrix. With XMRF's gate moved to nb the warning moved to XRREF's
  internal node, and a 1 GOhm bleed from nb to ground removed it, which located the string.
- Fix: XLK, a 0.5/400 um PMOS from vdd that is always on, puts 0.1 uA into ib (0.1 uA into ibr
  in the replica). The common mode moves up by about 17 mV. The stability deck at tt now runs
  without the warning (61.3 deg smallest margin).
