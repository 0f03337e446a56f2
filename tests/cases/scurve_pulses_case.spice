* ==============================================================================
* scurve_pulses.spice : seeded charge pulses, one a cycle
* ==============================================================================

.control
set pulse_cycles = 4
set pulse_seed   = 20
.endc

ipulses 0 in pwl(0 0
+ 3e-06 0 3.01e-06 {pulses_on * (qstep_e + sigma_e * (+1.262751523)) * qe / 2e-06} 5e-06 {pulses_on * (qstep_e + sigma_e * (+1.262751523)) * qe / 2e-06} 5.01e-06 0
+ 1.3e-05 0 1.301e-05 {pulses_on * (qstep_e + sigma_e * (-0.850765930)) * qe / 2e-06} 1.5e-05 {pulses_on * (qstep_e + sigma_e * (-0.850765930)) * qe / 2e-06} 1.501e-05 0
+ 2.3e-05 0 2.301e-05 {pulses_on * (qstep_e + sigma_e * (+0.224472449)) * qe / 2e-06} 2.5e-05 {pulses_on * (qstep_e + sigma_e * (+0.224472449)) * qe / 2e-06} 2.501e-05 0
+ 3.3e-05 0 3.301e-05 {pulses_on * (qstep_e + sigma_e * (-2.156224934)) * qe / 2e-06} 3.5e-05 {pulses_on * (qstep_e + sigma_e * (-2.156224934)) * qe / 2e-06} 3.501e-05 0
+ )
