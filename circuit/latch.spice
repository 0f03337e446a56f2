* ==============================================================================
* latch.spice : StrongARM comparator with NAND SR latch
* ==============================================================================

.subckt latch inp inn clk q dn dp vdd vss

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------
* Node dn (inp side) falls first when v(inp) > v(inn). Every node is precharged
* to vdd while clk is low, so the core then draws leakage only. dn and dp are
* ports so that benches can read the regeneration on the extracted core.

* tail
Xtail      tail  clk   vss   vss  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ long L keeps the pair at low overdrive while it integrates

* input pair
* The pair is kept small because the inputs float on Cc2 at the strobe. With
* 2 um2 it gives 3.9 mV and keeps 0.7 of the signal when its channels form.
Xinp       xn    inp   tail  vss  sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ 1 um2, 5.5 mV alone, small Cgs keeps 0.87 of the signal at the decision
Xinn       xp    inn   tail  vss  sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ matches Xinp

* cross-coupled pairs
Xcrossn    dn    dp    xn    vss  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ 0.5 um2, divided by the gain of the pair
Xcrossp    dp    dn    xp    vss  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ matches Xcrossn
Xloadn     dn    dp    vdd   vdd  sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ 0.5 um2, divided by the gain of the pair
Xloadp     dp    dn    vdd   vdd  sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ matches Xloadn

* precharge
Xpren      dn    clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum, clk is low for 9.8 us
Xprep      dp    clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum
Xprexn     xn    clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum, clears the last decision from the pair drains
Xprexp     xp    clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum


* ------------------------------------------------------------------------------
* Isolation inverters
* ------------------------------------------------------------------------------
* The SR latch is not driven from dn and dp directly, because the gate
* capacitance of its NMOS depends on the held state and gave a memory offset
* larger than 0.5 mV. These inverters see the same bias at every clock edge.

Xisonp     dnb   dn    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u          $ small load on the regenerating node
Xisonn     dnb   dn    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u          $ small load on the regenerating node
Xisopp     dpb   dp    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u          $ matches Xisonp
Xisopn     dpb   dp    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u          $ matches Xisonn

Xsetbp     setb  dnb   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum logic
Xsetbn     setb  dnb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum logic
Xrstbp     rstb  dpb   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum logic
Xrstbn     rstb  dpb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum logic

* ------------------------------------------------------------------------------
* NAND SR latch
* ------------------------------------------------------------------------------

Xsetp      qt    setb  vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum logic
Xsetfb     qt    qc    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum logic
Xsetn      qt    setb  sn    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum logic
Xsetnfb    sn    qc    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum logic

Xrstp      qc    rstb  vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum logic
Xrstfb     qc    qt    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum logic
Xrstn      qc    rstb  rn    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum logic
Xrstnfb    rn    qt    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum logic

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

Xbufp      q     qc    vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ twice the NMOS for a balanced edge
Xbufn      q     qc    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ drives the hit line to the sequencer

.ends latch
