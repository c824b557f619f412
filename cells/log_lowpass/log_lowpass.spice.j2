{{ header }}
.subckt log_lowpass vdd vss ibias inp inn out

* compressors, one per input and one for the output bias
xm1 inp inp vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m1 }}
xm2 inn inn vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m2 }}
xm8 e e vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m8 }}

* nfet cascode bias, two diodes at the density of M8 on a branch of their
* own, so that I_B keeps its headroom at 2.0 V
xpe pe_mid ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pe }}
xpec e_high pc pe_mid vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pec }}
xm8d e_high e_high e_bias vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m8d }}
xm8r e_bias e_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m8r }}
xce vss e_high vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.ce }}

* integrating devices on the common source s
xm3 p3_low inp s vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m3 }}
xm9 p3_low e s vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m9 }}
xm3c p3 e_high p3_low vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m3c }}
xm4 x inn s vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m4 }}

* level shifter and expander, each under an nfet cascode
xm5 d5_low x s vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m5 }}
xm5c d5 e_high d5_low vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m5c }}
xm6 out_low x vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m6 }}
xm6c out e_high out_low vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m6c }}

* level-shifter feedback and its compensation
xm7 s d5 vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m7 }}
xpk vdd d5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pk }}

* damping sink on x and its diode
xnd nd nd vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.nd }}
xmd x nd vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.md }}

* reference, a wide-swing cascoded pfet diode
xpr pr_mid ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pr }}
xprc ibias pc pr_mid vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.prc }}

* cascode bias, started by the plain source pn
xpn nb ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pn }}
xnb nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.nb }}
xnc pc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.nc }}
xpc pc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pc }}

* cascoded sources for the output bias, the level shifter and the sink diode
xpb pb_mid ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pb }}
xpbc e pc pb_mid vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pbc }}
xp5 p5_mid ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.p5 }}
xp5c d5 pc p5_mid vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.p5c }}
xpd pd_mid ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pd }}
xpdc nd pc pd_mid vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pdc }}

* wide-swing cascoded mirror of the m3 and m9 drains into x
xpm pm_mid p3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pm }}
xpmc p3 pc pm_mid vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pmc }}
xpo po_mid p3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.po }}
xpoc x pc po_mid vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.poc }}

* integrating capacitor, top plate on x
{% for index in capacitor_units -%}
xc{{ index }} x vss sky130_fd_pr__cap_mim_m3_1 {{ capacitor }}
{% endfor -%}
.ends log_lowpass
