{{ header }}
.subckt log_lowpass vdd vss ibias inp inn out

* compressors, one per input and one for the output bias
xm1 inp inp vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m1 }}
xm2 inn inn vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m2 }}
xm8 e e vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m8 }}

* integrating devices on the common source s
xm3 p3 inp s vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m3 }}
xm9 p3 e s vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m9 }}
xm4 x inn s vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m4 }}

* level shifter and expander, each under an nfet cascode
xm5 d5_low x s vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m5 }}
xm5c d5 nd d5_low vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m5c }}
xm6 out_low x vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m6 }}
xm6c out nd out_low vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m6c }}

* level-shifter feedback
xm7 s d5 vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m7 }}

* damping sink on x and its diode
xnd nd nd vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.nd }}
xmd x nd vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.md }}

* reference diode, stacked with its cascode
xpr pg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pr }}
xprc ibias ibias pg vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.prc }}

* cascoded sources for the output bias, the level shifter and the sink diode
xpb pmid_b pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pb }}
xpbc e ibias pmid_b vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pbc }}
xp5 pmid_5 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.p5 }}
xp5c d5 ibias pmid_5 vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.p5c }}
xpd pmid_d pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pd }}
xpdc nd ibias pmid_d vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pdc }}

* cascoded mirror of the m3 and m9 drains into x
xpm pm pm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pm }}
xpmc p3 p3 pm vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.pmc }}
xpo pmid_o pm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.po }}
xpoc x p3 pmid_o vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size.poc }}

* integrating capacitor, top plate on x
{% for index in capacitor_units -%}
xc{{ index }} x vss sky130_fd_pr__cap_mim_m3_1 {{ capacitor }}
{% endfor -%}
.ends log_lowpass
