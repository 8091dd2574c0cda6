* tidypulse top level
* port order follows the port table: W2..W0 and SEL1..SEL0 are the bus bits, msb first

.subckt tidypulse VDD VSS EN TRIG W2 W1 W0 RSTEN TEST SEL1 SEL0 PHCLR OUTP OUTN ATP ATN

* bias and common mode
* the reference loop closes here, so the stability bench can break it
xbias EN NB PB VREF REF REF VDD VSS tp_bias
* unity-gain feedback closes here, so the stability bench can break it
xvcm VREF VCM PB EN VCM VDD VSS tp_vcmbuf

* pulse path
xtrig TRIG W0 W1 W2 EN NB PB T EDGE VDD VSS tp_trigen
xswitch EDGE T EN RSTEN NB PB RS RSB CLAMP CLAMPB VDD VSS tp_swctl
xcore T CLAMP CLAMPB RS RSB EN NB PB VCM OUTP OUTN VDD VSS tp_core

* test path
xmux OUTP OUTN VCM TEST SEL1 SEL0 PT DP DN HOLDP HOLDN ATP ATN VDD VSS tp_tmux
xhold DP DN TEST PHCLR SEL1 SEL0 NB PT VCM HOLDP HOLDN VDD VSS tp_peakhold

* wire estimates between blocks
cwt T VSS 20f
cwedge EDGE VSS 10f
cwrs RS VSS 25f
cwrsb RSB VSS 25f
cwclamp CLAMP VSS 15f
cwclampb CLAMPB VSS 15f
cwref REF VSS 5f
cwnb NB VSS 40f
cwpb PB VSS 40f
cwvref VREF VSS 10f
cwvcm VCM VSS 60f
cwoutp OUTP VSS 30f
cwoutn OUTN VSS 30f
cwdp DP VSS 10f
cwdn DN VSS 10f
cwholdp HOLDP VSS 10f
cwholdn HOLDN VSS 10f
cwpt PT VSS 20f
.ends tidypulse
