* ==============================================================================
* preamp_stage.spice : weak-inversion pre-amplifier stage with bleeders
* ==============================================================================
* The tail and the bleeders are built from the unit devices of garpix_bias, so
* their currents follow ibias by finger count: ntail units of 0.25 uA, and
* nbleed quarter units of 62.5 nA in each branch, and npair fingers of wpair
* on each side of the pair. The bleeder units follow the
* replica tail, so they carry 3/4 of the real branch current.

.subckt preamp_stage inp inn outp outn tail vbn vbp vdd vss ntail=8 nbleed=12 npair=4 wpair=0.6u wload=0.7u lload=14u

* input pair
Xinp   outn inp  tail vss sg13_lv_nmos w={npair*wpair} l=0.8u ng={npair}
+      as={wpair*(0.34u+(npair-1)/2*0.38u)} ad={wpair*(0.34u+(npair-1)/2*0.38u)}
+      ps={2*(wpair*((npair-1)/2+1)+0.34u+(npair-1)/2*0.38u)} pd={2*(wpair*((npair-1)/2+1)+0.34u+(npair-1)/2*0.38u)}  $ stage 1 has 4 fingers of 0.6 um like the replica in garpix_bias, 1.92 um2 and about 4 mV
Xinn   outp inn  tail vss sg13_lv_nmos w={npair*wpair} l=0.8u ng={npair}
+      as={wpair*(0.34u+(npair-1)/2*0.38u)} ad={wpair*(0.34u+(npair-1)/2*0.38u)}
+      ps={2*(wpair*((npair-1)/2+1)+0.34u+(npair-1)/2*0.38u)} pd={2*(wpair*((npair-1)/2+1)+0.34u+(npair-1)/2*0.38u)}  $ matches Xinp

* diode loads
Xloadn outn outn vdd  vdd sg13_lv_pmos w={wload} l={lload} ng=1 as={wload*0.34u} ad={wload*0.34u} ps={2*wload+0.68u} pd={2*wload+0.68u}  $ gm/Id near 6 at a quarter of the branch current, 0.7 um wide to stay clear of the narrow-width rise of VSG, 14 um long so its gate adds only about 50 fF
Xloadp outp outp vdd  vdd sg13_lv_pmos w={wload} l={lload} ng=1 as={wload*0.34u} ad={wload*0.34u} ps={2*wload+0.68u} pd={2*wload+0.68u}  $ matches Xloadn

* bleeders
Xbldn  outn vbp  vdd  vdd sg13_lv_pmos w={nbleed*0.15u} l=4u ng={nbleed}
+      as={0.15u*(0.34u+(nbleed-1)/2*0.38u)} ad={0.15u*(0.34u+(nbleed-1)/2*0.38u)}
+      ps={2*(0.15u*((nbleed-1)/2+1)+0.34u+(nbleed-1)/2*0.38u)} pd={2*(0.15u*((nbleed-1)/2+1)+0.34u+(nbleed-1)/2*0.38u)}  $ quarter units of garpix_bias, L of 4 um so the vbp line recovers from the kick of a hit within 0.3 us
Xbldp  outp vbp  vdd  vdd sg13_lv_pmos w={nbleed*0.15u} l=4u ng={nbleed}
+      as={0.15u*(0.34u+(nbleed-1)/2*0.38u)} ad={0.15u*(0.34u+(nbleed-1)/2*0.38u)}
+      ps={2*(0.15u*((nbleed-1)/2+1)+0.34u+(nbleed-1)/2*0.38u)} pd={2*(0.15u*((nbleed-1)/2+1)+0.34u+(nbleed-1)/2*0.38u)}  $ matches Xbldn

* tail
Xtail  tail vbn  vss  vss sg13_lv_nmos w={ntail*4u} l=4u ng={ntail}
+      as={4u*(0.34u+(ntail-1)/2*0.38u)} ad={4u*(0.34u+(ntail-1)/2*0.38u)}
+      ps={2*(4u*((ntail-1)/2+1)+0.34u+(ntail-1)/2*0.38u)} pd={2*(4u*((ntail-1)/2+1)+0.34u+(ntail-1)/2*0.38u)}  $ units of garpix_bias, L of 4 um so a common-mode step at the inputs stays off the outputs

.ends preamp_stage
