* tp_selftest through d_cosim
* the bench compiles tp_selftest.vvp into its run folder, where ngspice runs, because
* d_cosim finds it by a path relative to the working folder

* reset released after the operating point, before the first trigger
vrstn rstnbit 0 pwl(0 0 2n 0 2.1n 1)

atrigin [trig] [dtrig] tripmid
arstin [rstnbit] [drstn] tripbit
.model tripmid adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model tripbit adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p

aseq [dtrig drstn] [dtest dsel1 dsel0 drsten dphclr dstrobe ddone] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["tp_selftest.vvp"] delay=10p

* bit levels with 100 ps edges, scaled to VDD and fed through 500 ohm by the fixture
apins [dtest dsel1 dsel0 drsten dphclr dstrobe ddone]
+ [testbit sel1bit sel0bit rstenbit phclrbit strobebit donebit] edges
.model edges dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
