[bias]
i0 = 5e-6
k = 0.25
ratio = 10
source_fraction = 0.25

[group.compressor]
kind = "nfet"
width = 10.0
length = 1.0
fingers = { m1 = 10, m2 = 10, m8 = 20 }

[group.integrator]
kind = "nfet"
width = 10.0
length = 1.0
fingers = { m3 = 25, m4 = 25, m9 = 50 }

[group.expander]
kind = "nfet"
width = 10.0
length = 1.0
fingers = { m5 = 50, m6 = 20 }

[group.cascode]
kind = "nfet"
width = 10.0
length = 1.0
fingers = { m3c = 3, m5c = 2, m6c = 8, m8d = 8, m7 = 10 }

[group.sink]
kind = "nfet"
width = 2.0
length = 8.0
fingers = { nd = 2, md = 2, nb = 1, nc = 1 }

[group.pfet_source]
kind = "pfet"
width = 8.0
length = 8.0
fingers = { pr = 4, pb = 4, p5 = 1, pd = 1 }

[group.pfet_cascode]
kind = "pfet"
width = 16.0
length = 4.0
fingers = { prc = 4, pbc = 4, p5c = 1, pdc = 1 }

[group.pfet_mirror]
kind = "pfet"
width = 16.0
length = 2.0
fingers = { pm = 1, po = 1 }

[group.pfet_mirror_cascode]
kind = "pfet"
width = 16.0
length = 2.0
fingers = { pmc = 1, poc = 1 }

[group.pfet_bias]
kind = "pfet"
width = 4.0
length = 8.0
fingers = { pn = 1 }

[group.pfet_bias_diode]
kind = "pfet"
width = 1.0
length = 8.0
fingers = { pc = 1 }

[group.pfet_compensation]
kind = "pfet"
width = 10.0
length = 8.0
fingers = { pk = 4 }

[capacitor]
width = 21.5
length = 21.5
units = 4
