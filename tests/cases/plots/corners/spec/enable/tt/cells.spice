* The cells of bench enable
* kedri_rcomp, extracted by Magic
.subckt kedri_rcomp top bot sub
.ends kedri_rcomp

* kedri_mirror, extracted by Magic
.subckt kedri_mirror vdd in vbc out1 out2 out3 out4 outq
.ends kedri_mirror
