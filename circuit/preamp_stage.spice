* ==============================================================================
* preamp_stage.spice : weak-inversion pre-amplifier stage with bleeders
* ==============================================================================
* The tail and the bleeders are built from the unit devices of garpix_bias, so
* their currents follow ibias by finger count: ntail units of 0.25 uA, and
* nbleed quarter units of 62.5 nA in each branch. The bleeder units follow the
* replica tail, so they carry 3/4 of the real branch current.

.subckt preamp_stage inp inn outp outn vbn vbp vdd vss ntail=8 nbleed=12

* input pair
Xinp   outn inp  tail vss sg13_lv_nmos w=2.4u l=0.8u ng=4 as=0.55p ad=0.55p ps=4.82u pd=4.82u  $ 1.92 um2 for a 4 mV pair offset, fingers of 0.6 um as the replica in garpix_bias
Xinn   outp inn  tail vss sg13_lv_nmos w=2.4u l=0.8u ng=4 as=0.55p ad=0.55p ps=4.82u pd=4.82u  $ matches Xinp

* diode loads
Xloadn outn outn vdd  vdd sg13_lv_pmos w=1u   l=20u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gm/Id near 6 at a quarter of the branch current, 1 um wide to avoid the narrow-width rise of VSG
Xloadp outp outp vdd  vdd sg13_lv_pmos w=1u   l=20u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matches Xloadn

* bleeders
Xbldn  outn vbp  vdd  vdd sg13_lv_pmos w={nbleed*0.15u} l=8u ng={nbleed}
+      as={0.15u*(0.34u+(nbleed-1)/2*0.38u)} ad={0.15u*(0.34u+(nbleed-1)/2*0.38u)}
+      ps={2*(0.15u*((nbleed-1)/2+1)+0.34u+(nbleed-1)/2*0.38u)} pd={2*(0.15u*((nbleed-1)/2+1)+0.34u+(nbleed-1)/2*0.38u)}  $ quarter units of garpix_bias, long L so the VSD difference costs under 0.2 %
Xbldp  outp vbp  vdd  vdd sg13_lv_pmos w={nbleed*0.15u} l=8u ng={nbleed}
+      as={0.15u*(0.34u+(nbleed-1)/2*0.38u)} ad={0.15u*(0.34u+(nbleed-1)/2*0.38u)}
+      ps={2*(0.15u*((nbleed-1)/2+1)+0.34u+(nbleed-1)/2*0.38u)} pd={2*(0.15u*((nbleed-1)/2+1)+0.34u+(nbleed-1)/2*0.38u)}  $ matches Xbldn

* tail
Xtail  tail vbn  vss  vss sg13_lv_nmos w={ntail*8u} l=4u ng={ntail}
+      as={8u*(0.34u+(ntail-1)/2*0.38u)} ad={8u*(0.34u+(ntail-1)/2*0.38u)}
+      ps={2*(8u*((ntail-1)/2+1)+0.34u+(ntail-1)/2*0.38u)} pd={2*(8u*((ntail-1)/2+1)+0.34u+(ntail-1)/2*0.38u)}  $ units of garpix_bias, wide for a low Vdsat at ss and 0 C where the tail sits near 0.1 V

.ends preamp_stage
