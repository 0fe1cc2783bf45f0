Binmod input gate scan, NMOS and PMOS apart at each length

vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vsweep sweep 0 0.6
eshift shifted 0 sweep 0 1
vshift shifted below 0.01
vfull full 0 1.1
vlow low 0 0.1
vtop top 0 1.0
vbottom bottom 0 0.2

* the cell itself, idle, because a bench must hold one
xidle 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 binmod_inmux

* n L = 0.13 um
xn13_on n13_on vdd sweep 0 sg13_lv_nmos w=32u l=0.13u ng=8
vn13_on n13_on below 0
xn13_full_top n13_full_top 0 full 0 sg13_lv_nmos w=32u l=0.13u ng=8
vn13_full_top n13_full_top top 0
xn13_full_bottom n13_full_bottom 0 full 0 sg13_lv_nmos w=32u l=0.13u ng=8
vn13_full_bottom n13_full_bottom bottom 0
xn13_low_top n13_low_top 0 low 0 sg13_lv_nmos w=32u l=0.13u ng=8
vn13_low_top n13_low_top top 0
xn13_low_bottom n13_low_bottom 0 low 0 sg13_lv_nmos w=32u l=0.13u ng=8
vn13_low_bottom n13_low_bottom bottom 0

* n L = 0.15 um
xn15_on n15_on vdd sweep 0 sg13_lv_nmos w=32u l=0.15u ng=8
vn15_on n15_on below 0
xn15_full_top n15_full_top 0 full 0 sg13_lv_nmos w=32u l=0.15u ng=8
vn15_full_top n15_full_top top 0
xn15_full_bottom n15_full_bottom 0 full 0 sg13_lv_nmos w=32u l=0.15u ng=8
vn15_full_bottom n15_full_bottom bottom 0
xn15_low_top n15_low_top 0 low 0 sg13_lv_nmos w=32u l=0.15u ng=8
vn15_low_top n15_low_top top 0
xn15_low_bottom n15_low_bottom 0 low 0 sg13_lv_nmos w=32u l=0.15u ng=8
vn15_low_bottom n15_low_bottom bottom 0

* n L = 0.18 um
xn18_on n18_on vdd sweep 0 sg13_lv_nmos w=32u l=0.18u ng=8
vn18_on n18_on below 0
xn18_full_top n18_full_top 0 full 0 sg13_lv_nmos w=32u l=0.18u ng=8
vn18_full_top n18_full_top top 0
xn18_full_bottom n18_full_bottom 0 full 0 sg13_lv_nmos w=32u l=0.18u ng=8
vn18_full_bottom n18_full_bottom bottom 0
xn18_low_top n18_low_top 0 low 0 sg13_lv_nmos w=32u l=0.18u ng=8
vn18_low_top n18_low_top top 0
xn18_low_bottom n18_low_bottom 0 low 0 sg13_lv_nmos w=32u l=0.18u ng=8
vn18_low_bottom n18_low_bottom bottom 0

* n L = 0.2 um
xn20_on n20_on vdd sweep 0 sg13_lv_nmos w=32u l=0.2u ng=8
vn20_on n20_on below 0
xn20_full_top n20_full_top 0 full 0 sg13_lv_nmos w=32u l=0.2u ng=8
vn20_full_top n20_full_top top 0
xn20_full_bottom n20_full_bottom 0 full 0 sg13_lv_nmos w=32u l=0.2u ng=8
vn20_full_bottom n20_full_bottom bottom 0
xn20_low_top n20_low_top 0 low 0 sg13_lv_nmos w=32u l=0.2u ng=8
vn20_low_top n20_low_top top 0
xn20_low_bottom n20_low_bottom 0 low 0 sg13_lv_nmos w=32u l=0.2u ng=8
vn20_low_bottom n20_low_bottom bottom 0

* n L = 0.25 um
xn25_on n25_on vdd sweep 0 sg13_lv_nmos w=32u l=0.25u ng=8
vn25_on n25_on below 0
xn25_full_top n25_full_top 0 full 0 sg13_lv_nmos w=32u l=0.25u ng=8
vn25_full_top n25_full_top top 0
xn25_full_bottom n25_full_bottom 0 full 0 sg13_lv_nmos w=32u l=0.25u ng=8
vn25_full_bottom n25_full_bottom bottom 0
xn25_low_top n25_low_top 0 low 0 sg13_lv_nmos w=32u l=0.25u ng=8
vn25_low_top n25_low_top top 0
xn25_low_bottom n25_low_bottom 0 low 0 sg13_lv_nmos w=32u l=0.25u ng=8
vn25_low_bottom n25_low_bottom bottom 0

* n L = 0.3 um
xn30_on n30_on vdd sweep 0 sg13_lv_nmos w=32u l=0.3u ng=8
vn30_on n30_on below 0
xn30_full_top n30_full_top 0 full 0 sg13_lv_nmos w=32u l=0.3u ng=8
vn30_full_top n30_full_top top 0
xn30_full_bottom n30_full_bottom 0 full 0 sg13_lv_nmos w=32u l=0.3u ng=8
vn30_full_bottom n30_full_bottom bottom 0
xn30_low_top n30_low_top 0 low 0 sg13_lv_nmos w=32u l=0.3u ng=8
vn30_low_top n30_low_top top 0
xn30_low_bottom n30_low_bottom 0 low 0 sg13_lv_nmos w=32u l=0.3u ng=8
vn30_low_bottom n30_low_bottom bottom 0

* n L = 0.35 um
xn35_on n35_on vdd sweep 0 sg13_lv_nmos w=32u l=0.35u ng=8
vn35_on n35_on below 0
xn35_full_top n35_full_top 0 full 0 sg13_lv_nmos w=32u l=0.35u ng=8
vn35_full_top n35_full_top top 0
xn35_full_bottom n35_full_bottom 0 full 0 sg13_lv_nmos w=32u l=0.35u ng=8
vn35_full_bottom n35_full_bottom bottom 0
xn35_low_top n35_low_top 0 low 0 sg13_lv_nmos w=32u l=0.35u ng=8
vn35_low_top n35_low_top top 0
xn35_low_bottom n35_low_bottom 0 low 0 sg13_lv_nmos w=32u l=0.35u ng=8
vn35_low_bottom n35_low_bottom bottom 0

* n L = 0.5 um
xn50_on n50_on vdd sweep 0 sg13_lv_nmos w=32u l=0.5u ng=8
vn50_on n50_on below 0
xn50_full_top n50_full_top 0 full 0 sg13_lv_nmos w=32u l=0.5u ng=8
vn50_full_top n50_full_top top 0
xn50_full_bottom n50_full_bottom 0 full 0 sg13_lv_nmos w=32u l=0.5u ng=8
vn50_full_bottom n50_full_bottom bottom 0
xn50_low_top n50_low_top 0 low 0 sg13_lv_nmos w=32u l=0.5u ng=8
vn50_low_top n50_low_top top 0
xn50_low_bottom n50_low_bottom 0 low 0 sg13_lv_nmos w=32u l=0.5u ng=8
vn50_low_bottom n50_low_bottom bottom 0

* p L = 0.13 um
xp13_on p13_on 0 sweep vdd sg13_lv_pmos w=64u l=0.13u ng=16
vp13_on p13_on below 0
xp13_full_top p13_full_top vdd full vdd sg13_lv_pmos w=64u l=0.13u ng=16
vp13_full_top p13_full_top top 0
xp13_full_bottom p13_full_bottom vdd full vdd sg13_lv_pmos w=64u l=0.13u ng=16
vp13_full_bottom p13_full_bottom bottom 0
xp13_low_top p13_low_top vdd low vdd sg13_lv_pmos w=64u l=0.13u ng=16
vp13_low_top p13_low_top top 0
xp13_low_bottom p13_low_bottom vdd low vdd sg13_lv_pmos w=64u l=0.13u ng=16
vp13_low_bottom p13_low_bottom bottom 0

* p L = 0.2 um
xp20_on p20_on 0 sweep vdd sg13_lv_pmos w=64u l=0.2u ng=16
vp20_on p20_on below 0
xp20_full_top p20_full_top vdd full vdd sg13_lv_pmos w=64u l=0.2u ng=16
vp20_full_top p20_full_top top 0
xp20_full_bottom p20_full_bottom vdd full vdd sg13_lv_pmos w=64u l=0.2u ng=16
vp20_full_bottom p20_full_bottom bottom 0
xp20_low_top p20_low_top vdd low vdd sg13_lv_pmos w=64u l=0.2u ng=16
vp20_low_top p20_low_top top 0
xp20_low_bottom p20_low_bottom vdd low vdd sg13_lv_pmos w=64u l=0.2u ng=16
vp20_low_bottom p20_low_bottom bottom 0

* p L = 0.25 um
xp25_on p25_on 0 sweep vdd sg13_lv_pmos w=64u l=0.25u ng=16
vp25_on p25_on below 0
xp25_full_top p25_full_top vdd full vdd sg13_lv_pmos w=64u l=0.25u ng=16
vp25_full_top p25_full_top top 0
xp25_full_bottom p25_full_bottom vdd full vdd sg13_lv_pmos w=64u l=0.25u ng=16
vp25_full_bottom p25_full_bottom bottom 0
xp25_low_top p25_low_top vdd low vdd sg13_lv_pmos w=64u l=0.25u ng=16
vp25_low_top p25_low_top top 0
xp25_low_bottom p25_low_bottom vdd low vdd sg13_lv_pmos w=64u l=0.25u ng=16
vp25_low_bottom p25_low_bottom bottom 0

* p L = 0.35 um
xp35_on p35_on 0 sweep vdd sg13_lv_pmos w=64u l=0.35u ng=16
vp35_on p35_on below 0
xp35_full_top p35_full_top vdd full vdd sg13_lv_pmos w=64u l=0.35u ng=16
vp35_full_top p35_full_top top 0
xp35_full_bottom p35_full_bottom vdd full vdd sg13_lv_pmos w=64u l=0.35u ng=16
vp35_full_bottom p35_full_bottom bottom 0
xp35_low_top p35_low_top vdd low vdd sg13_lv_pmos w=64u l=0.35u ng=16
vp35_low_top p35_low_top top 0
xp35_low_bottom p35_low_bottom vdd low vdd sg13_lv_pmos w=64u l=0.35u ng=16
vp35_low_bottom p35_low_bottom bottom 0

* p L = 0.5 um
xp50_on p50_on 0 sweep vdd sg13_lv_pmos w=64u l=0.5u ng=16
vp50_on p50_on below 0
xp50_full_top p50_full_top vdd full vdd sg13_lv_pmos w=64u l=0.5u ng=16
vp50_full_top p50_full_top top 0
xp50_full_bottom p50_full_bottom vdd full vdd sg13_lv_pmos w=64u l=0.5u ng=16
vp50_full_bottom p50_full_bottom bottom 0
xp50_low_top p50_low_top vdd low vdd sg13_lv_pmos w=64u l=0.5u ng=16
vp50_low_top p50_low_top top 0
xp50_low_bottom p50_low_bottom vdd low vdd sg13_lv_pmos w=64u l=0.5u ng=16
vp50_low_bottom p50_low_bottom bottom 0

* p L = 0.7 um
xp70_on p70_on 0 sweep vdd sg13_lv_pmos w=64u l=0.7u ng=16
vp70_on p70_on below 0
xp70_full_top p70_full_top vdd full vdd sg13_lv_pmos w=64u l=0.7u ng=16
vp70_full_top p70_full_top top 0
xp70_full_bottom p70_full_bottom vdd full vdd sg13_lv_pmos w=64u l=0.7u ng=16
vp70_full_bottom p70_full_bottom bottom 0
xp70_low_top p70_low_top vdd low vdd sg13_lv_pmos w=64u l=0.7u ng=16
vp70_low_top p70_low_top top 0
xp70_low_bottom p70_low_bottom vdd low vdd sg13_lv_pmos w=64u l=0.7u ng=16
vp70_low_bottom p70_low_bottom bottom 0

* p L = 1.0 um
xp100_on p100_on 0 sweep vdd sg13_lv_pmos w=64u l=1.0u ng=16
vp100_on p100_on below 0
xp100_full_top p100_full_top vdd full vdd sg13_lv_pmos w=64u l=1.0u ng=16
vp100_full_top p100_full_top top 0
xp100_full_bottom p100_full_bottom vdd full vdd sg13_lv_pmos w=64u l=1.0u ng=16
vp100_full_bottom p100_full_bottom bottom 0
xp100_low_top p100_low_top vdd low vdd sg13_lv_pmos w=64u l=1.0u ng=16
vp100_low_top p100_low_top top 0
xp100_low_bottom p100_low_bottom vdd low vdd sg13_lv_pmos w=64u l=1.0u ng=16
vp100_low_bottom p100_low_bottom bottom 0

.control
dc vsweep 0.08 1.12 0.01
let pin = v(sweep)
let g_n13 = i(vn13_on) / 0.01
let g_n15 = i(vn15_on) / 0.01
let g_n18 = i(vn18_on) / 0.01
let g_n20 = i(vn20_on) / 0.01
let g_n25 = i(vn25_on) / 0.01
let g_n30 = i(vn30_on) / 0.01
let g_n35 = i(vn35_on) / 0.01
let g_n50 = i(vn50_on) / 0.01
let g_p13 = i(vp13_on) / 0.01
let g_p20 = i(vp20_on) / 0.01
let g_p25 = i(vp25_on) / 0.01
let g_p35 = i(vp35_on) / 0.01
let g_p50 = i(vp50_on) / 0.01
let g_p70 = i(vp70_on) / 0.01
let g_p100 = i(vp100_on) / 0.01
wrdata gate_on.txt pin g_n13 g_n15 g_n18 g_n20 g_n25 g_n30 g_n35 g_n50 g_p13 g_p20 g_p25 g_p35 g_p50 g_p70 g_p100
alter vtop dc = 1.0
alter vbottom dc = 0.2
dc vfull 1.095 1.105 0.01
let d = (i(vn13_full_top) - i(vn13_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 full n13 $&dg nS"
let gt = (i(vn13_full_top)[1] - i(vn13_full_top)[0]) / 0.01 * 1e9
let gb = (i(vn13_full_bottom)[1] - i(vn13_full_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 full n13 $&gt $&gb nS"
let d = (i(vn15_full_top) - i(vn15_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 full n15 $&dg nS"
let gt = (i(vn15_full_top)[1] - i(vn15_full_top)[0]) / 0.01 * 1e9
let gb = (i(vn15_full_bottom)[1] - i(vn15_full_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 full n15 $&gt $&gb nS"
let d = (i(vn18_full_top) - i(vn18_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 full n18 $&dg nS"
let gt = (i(vn18_full_top)[1] - i(vn18_full_top)[0]) / 0.01 * 1e9
let gb = (i(vn18_full_bottom)[1] - i(vn18_full_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 full n18 $&gt $&gb nS"
let d = (i(vn20_full_top) - i(vn20_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 full n20 $&dg nS"
let gt = (i(vn20_full_top)[1] - i(vn20_full_top)[0]) / 0.01 * 1e9
let gb = (i(vn20_full_bottom)[1] - i(vn20_full_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 full n20 $&gt $&gb nS"
let d = (i(vn25_full_top) - i(vn25_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 full n25 $&dg nS"
let gt = (i(vn25_full_top)[1] - i(vn25_full_top)[0]) / 0.01 * 1e9
let gb = (i(vn25_full_bottom)[1] - i(vn25_full_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 full n25 $&gt $&gb nS"
let d = (i(vn30_full_top) - i(vn30_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 full n30 $&dg nS"
let gt = (i(vn30_full_top)[1] - i(vn30_full_top)[0]) / 0.01 * 1e9
let gb = (i(vn30_full_bottom)[1] - i(vn30_full_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 full n30 $&gt $&gb nS"
let d = (i(vn35_full_top) - i(vn35_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 full n35 $&dg nS"
let gt = (i(vn35_full_top)[1] - i(vn35_full_top)[0]) / 0.01 * 1e9
let gb = (i(vn35_full_bottom)[1] - i(vn35_full_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 full n35 $&gt $&gb nS"
let d = (i(vn50_full_top) - i(vn50_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 full n50 $&dg nS"
let gt = (i(vn50_full_top)[1] - i(vn50_full_top)[0]) / 0.01 * 1e9
let gb = (i(vn50_full_bottom)[1] - i(vn50_full_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 full n50 $&gt $&gb nS"
let d = (i(vp13_full_top) - i(vp13_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 full p13 $&dg nS"
let gt = (i(vp13_full_top)[1] - i(vp13_full_top)[0]) / 0.01 * 1e9
let gb = (i(vp13_full_bottom)[1] - i(vp13_full_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 full p13 $&gt $&gb nS"
let d = (i(vp20_full_top) - i(vp20_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 full p20 $&dg nS"
let gt = (i(vp20_full_top)[1] - i(vp20_full_top)[0]) / 0.01 * 1e9
let gb = (i(vp20_full_bottom)[1] - i(vp20_full_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 full p20 $&gt $&gb nS"
let d = (i(vp25_full_top) - i(vp25_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 full p25 $&dg nS"
let gt = (i(vp25_full_top)[1] - i(vp25_full_top)[0]) / 0.01 * 1e9
let gb = (i(vp25_full_bottom)[1] - i(vp25_full_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 full p25 $&gt $&gb nS"
let d = (i(vp35_full_top) - i(vp35_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 full p35 $&dg nS"
let gt = (i(vp35_full_top)[1] - i(vp35_full_top)[0]) / 0.01 * 1e9
let gb = (i(vp35_full_bottom)[1] - i(vp35_full_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 full p35 $&gt $&gb nS"
let d = (i(vp50_full_top) - i(vp50_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 full p50 $&dg nS"
let gt = (i(vp50_full_top)[1] - i(vp50_full_top)[0]) / 0.01 * 1e9
let gb = (i(vp50_full_bottom)[1] - i(vp50_full_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 full p50 $&gt $&gb nS"
let d = (i(vp70_full_top) - i(vp70_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 full p70 $&dg nS"
let gt = (i(vp70_full_top)[1] - i(vp70_full_top)[0]) / 0.01 * 1e9
let gb = (i(vp70_full_bottom)[1] - i(vp70_full_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 full p70 $&gt $&gb nS"
let d = (i(vp100_full_top) - i(vp100_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 full p100 $&dg nS"
let gt = (i(vp100_full_top)[1] - i(vp100_full_top)[0]) / 0.01 * 1e9
let gb = (i(vp100_full_bottom)[1] - i(vp100_full_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 full p100 $&gt $&gb nS"
dc vlow 0.095 0.105 0.01
let d = (i(vn13_low_top) - i(vn13_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 low n13 $&dg nS"
let gt = (i(vn13_low_top)[1] - i(vn13_low_top)[0]) / 0.01 * 1e9
let gb = (i(vn13_low_bottom)[1] - i(vn13_low_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 low n13 $&gt $&gb nS"
let d = (i(vn15_low_top) - i(vn15_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 low n15 $&dg nS"
let gt = (i(vn15_low_top)[1] - i(vn15_low_top)[0]) / 0.01 * 1e9
let gb = (i(vn15_low_bottom)[1] - i(vn15_low_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 low n15 $&gt $&gb nS"
let d = (i(vn18_low_top) - i(vn18_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 low n18 $&dg nS"
let gt = (i(vn18_low_top)[1] - i(vn18_low_top)[0]) / 0.01 * 1e9
let gb = (i(vn18_low_bottom)[1] - i(vn18_low_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 low n18 $&gt $&gb nS"
let d = (i(vn20_low_top) - i(vn20_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 low n20 $&dg nS"
let gt = (i(vn20_low_top)[1] - i(vn20_low_top)[0]) / 0.01 * 1e9
let gb = (i(vn20_low_bottom)[1] - i(vn20_low_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 low n20 $&gt $&gb nS"
let d = (i(vn25_low_top) - i(vn25_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 low n25 $&dg nS"
let gt = (i(vn25_low_top)[1] - i(vn25_low_top)[0]) / 0.01 * 1e9
let gb = (i(vn25_low_bottom)[1] - i(vn25_low_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 low n25 $&gt $&gb nS"
let d = (i(vn30_low_top) - i(vn30_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 low n30 $&dg nS"
let gt = (i(vn30_low_top)[1] - i(vn30_low_top)[0]) / 0.01 * 1e9
let gb = (i(vn30_low_bottom)[1] - i(vn30_low_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 low n30 $&gt $&gb nS"
let d = (i(vn35_low_top) - i(vn35_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 low n35 $&dg nS"
let gt = (i(vn35_low_top)[1] - i(vn35_low_top)[0]) / 0.01 * 1e9
let gb = (i(vn35_low_bottom)[1] - i(vn35_low_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 low n35 $&gt $&gb nS"
let d = (i(vn50_low_top) - i(vn50_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 low n50 $&dg nS"
let gt = (i(vn50_low_top)[1] - i(vn50_low_top)[0]) / 0.01 * 1e9
let gb = (i(vn50_low_bottom)[1] - i(vn50_low_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 low n50 $&gt $&gb nS"
let d = (i(vp13_low_top) - i(vp13_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 low p13 $&dg nS"
let gt = (i(vp13_low_top)[1] - i(vp13_low_top)[0]) / 0.01 * 1e9
let gb = (i(vp13_low_bottom)[1] - i(vp13_low_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 low p13 $&gt $&gb nS"
let d = (i(vp20_low_top) - i(vp20_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 low p20 $&dg nS"
let gt = (i(vp20_low_top)[1] - i(vp20_low_top)[0]) / 0.01 * 1e9
let gb = (i(vp20_low_bottom)[1] - i(vp20_low_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 low p20 $&gt $&gb nS"
let d = (i(vp25_low_top) - i(vp25_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 low p25 $&dg nS"
let gt = (i(vp25_low_top)[1] - i(vp25_low_top)[0]) / 0.01 * 1e9
let gb = (i(vp25_low_bottom)[1] - i(vp25_low_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 low p25 $&gt $&gb nS"
let d = (i(vp35_low_top) - i(vp35_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 low p35 $&dg nS"
let gt = (i(vp35_low_top)[1] - i(vp35_low_top)[0]) / 0.01 * 1e9
let gb = (i(vp35_low_bottom)[1] - i(vp35_low_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 low p35 $&gt $&gb nS"
let d = (i(vp50_low_top) - i(vp50_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 low p50 $&dg nS"
let gt = (i(vp50_low_top)[1] - i(vp50_low_top)[0]) / 0.01 * 1e9
let gb = (i(vp50_low_bottom)[1] - i(vp50_low_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 low p50 $&gt $&gb nS"
let d = (i(vp70_low_top) - i(vp70_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 low p70 $&dg nS"
let gt = (i(vp70_low_top)[1] - i(vp70_low_top)[0]) / 0.01 * 1e9
let gb = (i(vp70_low_bottom)[1] - i(vp70_low_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 low p70 $&gt $&gb nS"
let d = (i(vp100_low_top) - i(vp100_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 1.0 low p100 $&dg nS"
let gt = (i(vp100_low_top)[1] - i(vp100_low_top)[0]) / 0.01 * 1e9
let gb = (i(vp100_low_bottom)[1] - i(vp100_low_bottom)[0]) / 0.01 * 1e9
echo "sep 1.0 low p100 $&gt $&gb nS"
alter vtop dc = 0.8
alter vbottom dc = 0.4
dc vfull 1.095 1.105 0.01
let d = (i(vn13_full_top) - i(vn13_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 full n13 $&dg nS"
let gt = (i(vn13_full_top)[1] - i(vn13_full_top)[0]) / 0.01 * 1e9
let gb = (i(vn13_full_bottom)[1] - i(vn13_full_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 full n13 $&gt $&gb nS"
let d = (i(vn15_full_top) - i(vn15_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 full n15 $&dg nS"
let gt = (i(vn15_full_top)[1] - i(vn15_full_top)[0]) / 0.01 * 1e9
let gb = (i(vn15_full_bottom)[1] - i(vn15_full_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 full n15 $&gt $&gb nS"
let d = (i(vn18_full_top) - i(vn18_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 full n18 $&dg nS"
let gt = (i(vn18_full_top)[1] - i(vn18_full_top)[0]) / 0.01 * 1e9
let gb = (i(vn18_full_bottom)[1] - i(vn18_full_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 full n18 $&gt $&gb nS"
let d = (i(vn20_full_top) - i(vn20_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 full n20 $&dg nS"
let gt = (i(vn20_full_top)[1] - i(vn20_full_top)[0]) / 0.01 * 1e9
let gb = (i(vn20_full_bottom)[1] - i(vn20_full_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 full n20 $&gt $&gb nS"
let d = (i(vn25_full_top) - i(vn25_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 full n25 $&dg nS"
let gt = (i(vn25_full_top)[1] - i(vn25_full_top)[0]) / 0.01 * 1e9
let gb = (i(vn25_full_bottom)[1] - i(vn25_full_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 full n25 $&gt $&gb nS"
let d = (i(vn30_full_top) - i(vn30_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 full n30 $&dg nS"
let gt = (i(vn30_full_top)[1] - i(vn30_full_top)[0]) / 0.01 * 1e9
let gb = (i(vn30_full_bottom)[1] - i(vn30_full_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 full n30 $&gt $&gb nS"
let d = (i(vn35_full_top) - i(vn35_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 full n35 $&dg nS"
let gt = (i(vn35_full_top)[1] - i(vn35_full_top)[0]) / 0.01 * 1e9
let gb = (i(vn35_full_bottom)[1] - i(vn35_full_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 full n35 $&gt $&gb nS"
let d = (i(vn50_full_top) - i(vn50_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 full n50 $&dg nS"
let gt = (i(vn50_full_top)[1] - i(vn50_full_top)[0]) / 0.01 * 1e9
let gb = (i(vn50_full_bottom)[1] - i(vn50_full_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 full n50 $&gt $&gb nS"
let d = (i(vp13_full_top) - i(vp13_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 full p13 $&dg nS"
let gt = (i(vp13_full_top)[1] - i(vp13_full_top)[0]) / 0.01 * 1e9
let gb = (i(vp13_full_bottom)[1] - i(vp13_full_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 full p13 $&gt $&gb nS"
let d = (i(vp20_full_top) - i(vp20_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 full p20 $&dg nS"
let gt = (i(vp20_full_top)[1] - i(vp20_full_top)[0]) / 0.01 * 1e9
let gb = (i(vp20_full_bottom)[1] - i(vp20_full_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 full p20 $&gt $&gb nS"
let d = (i(vp25_full_top) - i(vp25_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 full p25 $&dg nS"
let gt = (i(vp25_full_top)[1] - i(vp25_full_top)[0]) / 0.01 * 1e9
let gb = (i(vp25_full_bottom)[1] - i(vp25_full_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 full p25 $&gt $&gb nS"
let d = (i(vp35_full_top) - i(vp35_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 full p35 $&dg nS"
let gt = (i(vp35_full_top)[1] - i(vp35_full_top)[0]) / 0.01 * 1e9
let gb = (i(vp35_full_bottom)[1] - i(vp35_full_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 full p35 $&gt $&gb nS"
let d = (i(vp50_full_top) - i(vp50_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 full p50 $&dg nS"
let gt = (i(vp50_full_top)[1] - i(vp50_full_top)[0]) / 0.01 * 1e9
let gb = (i(vp50_full_bottom)[1] - i(vp50_full_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 full p50 $&gt $&gb nS"
let d = (i(vp70_full_top) - i(vp70_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 full p70 $&dg nS"
let gt = (i(vp70_full_top)[1] - i(vp70_full_top)[0]) / 0.01 * 1e9
let gb = (i(vp70_full_bottom)[1] - i(vp70_full_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 full p70 $&gt $&gb nS"
let d = (i(vp100_full_top) - i(vp100_full_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 full p100 $&dg nS"
let gt = (i(vp100_full_top)[1] - i(vp100_full_top)[0]) / 0.01 * 1e9
let gb = (i(vp100_full_bottom)[1] - i(vp100_full_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 full p100 $&gt $&gb nS"
dc vlow 0.095 0.105 0.01
let d = (i(vn13_low_top) - i(vn13_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 low n13 $&dg nS"
let gt = (i(vn13_low_top)[1] - i(vn13_low_top)[0]) / 0.01 * 1e9
let gb = (i(vn13_low_bottom)[1] - i(vn13_low_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 low n13 $&gt $&gb nS"
let d = (i(vn15_low_top) - i(vn15_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 low n15 $&dg nS"
let gt = (i(vn15_low_top)[1] - i(vn15_low_top)[0]) / 0.01 * 1e9
let gb = (i(vn15_low_bottom)[1] - i(vn15_low_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 low n15 $&gt $&gb nS"
let d = (i(vn18_low_top) - i(vn18_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 low n18 $&dg nS"
let gt = (i(vn18_low_top)[1] - i(vn18_low_top)[0]) / 0.01 * 1e9
let gb = (i(vn18_low_bottom)[1] - i(vn18_low_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 low n18 $&gt $&gb nS"
let d = (i(vn20_low_top) - i(vn20_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 low n20 $&dg nS"
let gt = (i(vn20_low_top)[1] - i(vn20_low_top)[0]) / 0.01 * 1e9
let gb = (i(vn20_low_bottom)[1] - i(vn20_low_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 low n20 $&gt $&gb nS"
let d = (i(vn25_low_top) - i(vn25_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 low n25 $&dg nS"
let gt = (i(vn25_low_top)[1] - i(vn25_low_top)[0]) / 0.01 * 1e9
let gb = (i(vn25_low_bottom)[1] - i(vn25_low_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 low n25 $&gt $&gb nS"
let d = (i(vn30_low_top) - i(vn30_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 low n30 $&dg nS"
let gt = (i(vn30_low_top)[1] - i(vn30_low_top)[0]) / 0.01 * 1e9
let gb = (i(vn30_low_bottom)[1] - i(vn30_low_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 low n30 $&gt $&gb nS"
let d = (i(vn35_low_top) - i(vn35_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 low n35 $&dg nS"
let gt = (i(vn35_low_top)[1] - i(vn35_low_top)[0]) / 0.01 * 1e9
let gb = (i(vn35_low_bottom)[1] - i(vn35_low_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 low n35 $&gt $&gb nS"
let d = (i(vn50_low_top) - i(vn50_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 low n50 $&dg nS"
let gt = (i(vn50_low_top)[1] - i(vn50_low_top)[0]) / 0.01 * 1e9
let gb = (i(vn50_low_bottom)[1] - i(vn50_low_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 low n50 $&gt $&gb nS"
let d = (i(vp13_low_top) - i(vp13_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 low p13 $&dg nS"
let gt = (i(vp13_low_top)[1] - i(vp13_low_top)[0]) / 0.01 * 1e9
let gb = (i(vp13_low_bottom)[1] - i(vp13_low_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 low p13 $&gt $&gb nS"
let d = (i(vp20_low_top) - i(vp20_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 low p20 $&dg nS"
let gt = (i(vp20_low_top)[1] - i(vp20_low_top)[0]) / 0.01 * 1e9
let gb = (i(vp20_low_bottom)[1] - i(vp20_low_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 low p20 $&gt $&gb nS"
let d = (i(vp25_low_top) - i(vp25_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 low p25 $&dg nS"
let gt = (i(vp25_low_top)[1] - i(vp25_low_top)[0]) / 0.01 * 1e9
let gb = (i(vp25_low_bottom)[1] - i(vp25_low_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 low p25 $&gt $&gb nS"
let d = (i(vp35_low_top) - i(vp35_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 low p35 $&dg nS"
let gt = (i(vp35_low_top)[1] - i(vp35_low_top)[0]) / 0.01 * 1e9
let gb = (i(vp35_low_bottom)[1] - i(vp35_low_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 low p35 $&gt $&gb nS"
let d = (i(vp50_low_top) - i(vp50_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 low p50 $&dg nS"
let gt = (i(vp50_low_top)[1] - i(vp50_low_top)[0]) / 0.01 * 1e9
let gb = (i(vp50_low_bottom)[1] - i(vp50_low_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 low p50 $&gt $&gb nS"
let d = (i(vp70_low_top) - i(vp70_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 low p70 $&dg nS"
let gt = (i(vp70_low_top)[1] - i(vp70_low_top)[0]) / 0.01 * 1e9
let gb = (i(vp70_low_bottom)[1] - i(vp70_low_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 low p70 $&gt $&gb nS"
let d = (i(vp100_low_top) - i(vp100_low_bottom))
let dg = (d[1] - d[0]) / 0.01 * 1e9
echo "off 0.8 low p100 $&dg nS"
let gt = (i(vp100_low_top)[1] - i(vp100_low_top)[0]) / 0.01 * 1e9
let gb = (i(vp100_low_bottom)[1] - i(vp100_low_bottom)[0]) / 0.01 * 1e9
echo "sep 0.8 low p100 $&gt $&gb nS"
echo "scan_done = 1"
.endc

.end
