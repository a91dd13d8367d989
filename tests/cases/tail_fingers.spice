* fingers as the extraction names them: ring and half-replica tails, the preset's detector, the load replica's
* sink, the itail diode and the cascode-bias copy
.subckt ring_core vdd vss ibias itail o1p o1n
X6 vss__label18xt124 vtn__label22xt8 x2_tn__a_n3424_5840t7 vss__label18xt125 sg13_lv_nmos ad=1.2p pd=6.7u as=1.2p ps=6.7u w=6.35u l=0.3u pre_layout=0
X7 vss__label18xt139 vtn__label22xt6 x3_tn vss__label18xt126 sg13_lv_nmos ad=2.1p pd=13.3u as=1.2p ps=6.7u w=6.35u l=0.3u pre_layout=0
X8 xb__a_1 vtn__label22xt6 vss__label18xt1 vss__label18xt2 sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=4u l=0.3u pre_layout=0
X9 x1_tn vtn__label22xt9 vss__label18xt3 vss__label18xt4 sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=5.45u l=0.2u pre_layout=0
X67 vss__label18xt87 itail__label1xt3 ls1__a_2212_3778t2 vss__label18xt86 sg13_lv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=2u pre_layout=0
X71 lx1 itail__label1xt1 vss__label18xt91 vss__label18xt90 sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=2u pre_layout=0
X146 li1__a_2968_3668t1 itail__label1xt2 vss__label18xt89 vss__label18xt88 sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=2u pre_layout=0
.ends
