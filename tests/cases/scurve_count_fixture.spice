* ==============================================================================
* scurve_count_fixture.spice : stand-in hit line for the S-curve count
* ==============================================================================
* The hit line is high from the strobe of cycles 1 and 3 of four to the next
* strobe, and sits at hit_level_2 through cycle 2. Behavioural sources are for
* tests only.

.param vdd     = 1.2
.param qstep_e = 512.5

vsupply    vdd        0 {vdd}
vstep_level step_level 0 dc {qstep_e}
vhit       hit        0 pwl(0 0 19.8u 0 19.81u {vdd} 29.8u {vdd} 29.81u {hit_level_2} 39.8u {hit_level_2}
+                           39.81u {vdd} 40u {vdd})
