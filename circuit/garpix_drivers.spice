* ==============================================================================
* garpix_drivers.spice : switch phase and strobe drivers
* ==============================================================================

.subckt garpix_drivers rst eq oos1 oos2 strobe rsta rstb eqa oos1a oos1b oos2a oos2b clk vdd vss

* ------------------------------------------------------------------------------
* Phase pairs
* ------------------------------------------------------------------------------
* Each true phase passes two inverters. Each complement passes an always-on
* transmission gate in place of the first inverter, so both outputs of a pair
* switch together and the NMOS and PMOS halves of a switch open at once.

* rst pair
Xrst_firstp     rst_inverted     rst              vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u                  $ twice the NMOS for a balanced edge
Xrst_firstn     rst_inverted     rst              vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                  $ light load on the incoming line
Xrst_truep      rsta             rst_inverted     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ twice the NMOS for a balanced edge
Xrst_truen      rsta             rst_inverted     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ a few fF of switch gates and wire
Xrst_passn      rst_delayed      vdd              rst    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                  $ delay matched to the first inverter
Xrst_passp      rst_delayed      vss              rst    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u                  $ delay matched to the first inverter
Xrst_compp      rstb             rst_delayed      vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ same as the true output stage
Xrst_compn      rstb             rst_delayed      vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ same as the true output stage
Xw_rst_inverted    rst_inverted     vss    cparasitic c=0.5f
Xw_rst_delayed     rst_delayed      vss    cparasitic c=0.5f

* eq line
* The equalizer pull-downs are NMOS alone, so only the true phase is made.
Xeq_firstp      eq_inverted      eq               vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u                  $ twice the NMOS for a balanced edge
Xeq_firstn      eq_inverted      eq               vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                  $ light load on the incoming line
Xeq_truep       eqa              eq_inverted      vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ twice the NMOS for a balanced edge
Xeq_truen       eqa              eq_inverted      vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ four pull-down gates and wire
Xw_eq_inverted     eq_inverted      vss    cparasitic c=0.5f

* oos1 pair
Xoos1_firstp    oos1_inverted    oos1             vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u                  $ twice the NMOS for a balanced edge
Xoos1_firstn    oos1_inverted    oos1             vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                  $ light load on the incoming line
Xoos1_truep     oos1a            oos1_inverted    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ twice the NMOS for a balanced edge
Xoos1_truen     oos1a            oos1_inverted    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ a few fF of switch gates and wire
Xoos1_passn     oos1_delayed     vdd              oos1   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                  $ delay matched to the first inverter
Xoos1_passp     oos1_delayed     vss              oos1   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u                  $ delay matched to the first inverter
Xoos1_compp     oos1b            oos1_delayed     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ same as the true output stage
Xoos1_compn     oos1b            oos1_delayed     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ same as the true output stage
Xw_oos1_inverted   oos1_inverted    vss    cparasitic c=0.5f
Xw_oos1_delayed    oos1_delayed     vss    cparasitic c=0.5f

* oos2 pair
Xoos2_firstp    oos2_inverted    oos2             vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u                  $ twice the NMOS for a balanced edge
Xoos2_firstn    oos2_inverted    oos2             vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                  $ light load on the incoming line
Xoos2_truep     oos2a            oos2_inverted    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ twice the NMOS for a balanced edge
Xoos2_truen     oos2a            oos2_inverted    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ a few fF of switch gates and wire
Xoos2_passn     oos2_delayed     vdd              oos2   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                  $ delay matched to the first inverter
Xoos2_passp     oos2_delayed     vss              oos2   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u                  $ delay matched to the first inverter
Xoos2_compp     oos2b            oos2_delayed     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ same as the true output stage
Xoos2_compn     oos2b            oos2_delayed     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ same as the true output stage
Xw_oos2_inverted   oos2_inverted    vss    cparasitic c=0.5f
Xw_oos2_delayed    oos2_delayed     vss    cparasitic c=0.5f

* ------------------------------------------------------------------------------
* Strobe buffer
* ------------------------------------------------------------------------------

Xstrobe_firstp  strobe_inverted  strobe           vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ twice the NMOS for a balanced edge
Xstrobe_firstn  strobe_inverted  strobe           vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ light load on the incoming line
Xstrobe_lastp   clk              strobe_inverted  vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                      $ about 10 fF of latch clock with a sub-ns edge
Xstrobe_lastn   clk              strobe_inverted  vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ about 10 fF of latch clock with a sub-ns edge
Xw_strobe_inverted strobe_inverted  vss    cparasitic c=0.5f

.ends garpix_drivers
