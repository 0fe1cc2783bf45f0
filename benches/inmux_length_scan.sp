Binmod input gate length scan, one transmission gate at each length

vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vsweep sweep 0 0.6
vfull full 0 1.1
vlow low 0 0.1
vtop top 0 1.0
vbottom bottom 0 0.2
vmid mid 0 0.6

* Each gate on, from the sweep into a 10 uA sink, and off four times: from a
* pin at 1.1 V and from one at 0.1 V, each into nodes held at 1.0 and 0.2 V,
* the outputs with the selected channel at +0.8 V. Fingers are 4 um, as in
* the cell.

* NMOS 32 um, PMOS 64 um, L = 0.13 um
xn_on_l13 on_l13 vdd sweep 0 sg13_lv_nmos w=32u l=0.13u ng=8
xp_on_l13 on_l13 0 sweep vdd sg13_lv_pmos w=64u l=0.13u ng=16
i_on_l13 on_l13 0 10u
xn_full_top_l13 full_top_l13 0 full 0 sg13_lv_nmos w=32u l=0.13u ng=8
xp_full_top_l13 full_top_l13 vdd full vdd sg13_lv_pmos w=64u l=0.13u ng=16
v_full_top_l13 full_top_l13 top 0
xn_full_bottom_l13 full_bottom_l13 0 full 0 sg13_lv_nmos w=32u l=0.13u ng=8
xp_full_bottom_l13 full_bottom_l13 vdd full vdd sg13_lv_pmos w=64u l=0.13u ng=16
v_full_bottom_l13 full_bottom_l13 bottom 0
xn_low_top_l13 low_top_l13 0 low 0 sg13_lv_nmos w=32u l=0.13u ng=8
xp_low_top_l13 low_top_l13 vdd low vdd sg13_lv_pmos w=64u l=0.13u ng=16
v_low_top_l13 low_top_l13 top 0
xn_low_bottom_l13 low_bottom_l13 0 low 0 sg13_lv_nmos w=32u l=0.13u ng=8
xp_low_bottom_l13 low_bottom_l13 vdd low vdd sg13_lv_pmos w=64u l=0.13u ng=16
v_low_bottom_l13 low_bottom_l13 bottom 0

* NMOS 32 um, PMOS 64 um, L = 0.2 um
xn_on_l20 on_l20 vdd sweep 0 sg13_lv_nmos w=32u l=0.2u ng=8
xp_on_l20 on_l20 0 sweep vdd sg13_lv_pmos w=64u l=0.2u ng=16
i_on_l20 on_l20 0 10u
xn_full_top_l20 full_top_l20 0 full 0 sg13_lv_nmos w=32u l=0.2u ng=8
xp_full_top_l20 full_top_l20 vdd full vdd sg13_lv_pmos w=64u l=0.2u ng=16
v_full_top_l20 full_top_l20 top 0
xn_full_bottom_l20 full_bottom_l20 0 full 0 sg13_lv_nmos w=32u l=0.2u ng=8
xp_full_bottom_l20 full_bottom_l20 vdd full vdd sg13_lv_pmos w=64u l=0.2u ng=16
v_full_bottom_l20 full_bottom_l20 bottom 0
xn_low_top_l20 low_top_l20 0 low 0 sg13_lv_nmos w=32u l=0.2u ng=8
xp_low_top_l20 low_top_l20 vdd low vdd sg13_lv_pmos w=64u l=0.2u ng=16
v_low_top_l20 low_top_l20 top 0
xn_low_bottom_l20 low_bottom_l20 0 low 0 sg13_lv_nmos w=32u l=0.2u ng=8
xp_low_bottom_l20 low_bottom_l20 vdd low vdd sg13_lv_pmos w=64u l=0.2u ng=16
v_low_bottom_l20 low_bottom_l20 bottom 0

* NMOS 32 um, PMOS 64 um, L = 0.25 um
xn_on_l25 on_l25 vdd sweep 0 sg13_lv_nmos w=32u l=0.25u ng=8
xp_on_l25 on_l25 0 sweep vdd sg13_lv_pmos w=64u l=0.25u ng=16
i_on_l25 on_l25 0 10u
xn_full_top_l25 full_top_l25 0 full 0 sg13_lv_nmos w=32u l=0.25u ng=8
xp_full_top_l25 full_top_l25 vdd full vdd sg13_lv_pmos w=64u l=0.25u ng=16
v_full_top_l25 full_top_l25 top 0
xn_full_bottom_l25 full_bottom_l25 0 full 0 sg13_lv_nmos w=32u l=0.25u ng=8
xp_full_bottom_l25 full_bottom_l25 vdd full vdd sg13_lv_pmos w=64u l=0.25u ng=16
v_full_bottom_l25 full_bottom_l25 bottom 0
xn_low_top_l25 low_top_l25 0 low 0 sg13_lv_nmos w=32u l=0.25u ng=8
xp_low_top_l25 low_top_l25 vdd low vdd sg13_lv_pmos w=64u l=0.25u ng=16
v_low_top_l25 low_top_l25 top 0
xn_low_bottom_l25 low_bottom_l25 0 low 0 sg13_lv_nmos w=32u l=0.25u ng=8
xp_low_bottom_l25 low_bottom_l25 vdd low vdd sg13_lv_pmos w=64u l=0.25u ng=16
v_low_bottom_l25 low_bottom_l25 bottom 0

* NMOS 32 um, PMOS 64 um, L = 0.3 um
xn_on_l30 on_l30 vdd sweep 0 sg13_lv_nmos w=32u l=0.3u ng=8
xp_on_l30 on_l30 0 sweep vdd sg13_lv_pmos w=64u l=0.3u ng=16
i_on_l30 on_l30 0 10u
xn_full_top_l30 full_top_l30 0 full 0 sg13_lv_nmos w=32u l=0.3u ng=8
xp_full_top_l30 full_top_l30 vdd full vdd sg13_lv_pmos w=64u l=0.3u ng=16
v_full_top_l30 full_top_l30 top 0
xn_full_bottom_l30 full_bottom_l30 0 full 0 sg13_lv_nmos w=32u l=0.3u ng=8
xp_full_bottom_l30 full_bottom_l30 vdd full vdd sg13_lv_pmos w=64u l=0.3u ng=16
v_full_bottom_l30 full_bottom_l30 bottom 0
xn_low_top_l30 low_top_l30 0 low 0 sg13_lv_nmos w=32u l=0.3u ng=8
xp_low_top_l30 low_top_l30 vdd low vdd sg13_lv_pmos w=64u l=0.3u ng=16
v_low_top_l30 low_top_l30 top 0
xn_low_bottom_l30 low_bottom_l30 0 low 0 sg13_lv_nmos w=32u l=0.3u ng=8
xp_low_bottom_l30 low_bottom_l30 vdd low vdd sg13_lv_pmos w=64u l=0.3u ng=16
v_low_bottom_l30 low_bottom_l30 bottom 0

* NMOS 32 um, PMOS 64 um, L = 0.35 um
xn_on_l35 on_l35 vdd sweep 0 sg13_lv_nmos w=32u l=0.35u ng=8
xp_on_l35 on_l35 0 sweep vdd sg13_lv_pmos w=64u l=0.35u ng=16
i_on_l35 on_l35 0 10u
xn_full_top_l35 full_top_l35 0 full 0 sg13_lv_nmos w=32u l=0.35u ng=8
xp_full_top_l35 full_top_l35 vdd full vdd sg13_lv_pmos w=64u l=0.35u ng=16
v_full_top_l35 full_top_l35 top 0
xn_full_bottom_l35 full_bottom_l35 0 full 0 sg13_lv_nmos w=32u l=0.35u ng=8
xp_full_bottom_l35 full_bottom_l35 vdd full vdd sg13_lv_pmos w=64u l=0.35u ng=16
v_full_bottom_l35 full_bottom_l35 bottom 0
xn_low_top_l35 low_top_l35 0 low 0 sg13_lv_nmos w=32u l=0.35u ng=8
xp_low_top_l35 low_top_l35 vdd low vdd sg13_lv_pmos w=64u l=0.35u ng=16
v_low_top_l35 low_top_l35 top 0
xn_low_bottom_l35 low_bottom_l35 0 low 0 sg13_lv_nmos w=32u l=0.35u ng=8
xp_low_bottom_l35 low_bottom_l35 vdd low vdd sg13_lv_pmos w=64u l=0.35u ng=16
v_low_bottom_l35 low_bottom_l35 bottom 0

* NMOS 32 um, PMOS 64 um, L = 0.4 um
xn_on_l40 on_l40 vdd sweep 0 sg13_lv_nmos w=32u l=0.4u ng=8
xp_on_l40 on_l40 0 sweep vdd sg13_lv_pmos w=64u l=0.4u ng=16
i_on_l40 on_l40 0 10u
xn_full_top_l40 full_top_l40 0 full 0 sg13_lv_nmos w=32u l=0.4u ng=8
xp_full_top_l40 full_top_l40 vdd full vdd sg13_lv_pmos w=64u l=0.4u ng=16
v_full_top_l40 full_top_l40 top 0
xn_full_bottom_l40 full_bottom_l40 0 full 0 sg13_lv_nmos w=32u l=0.4u ng=8
xp_full_bottom_l40 full_bottom_l40 vdd full vdd sg13_lv_pmos w=64u l=0.4u ng=16
v_full_bottom_l40 full_bottom_l40 bottom 0
xn_low_top_l40 low_top_l40 0 low 0 sg13_lv_nmos w=32u l=0.4u ng=8
xp_low_top_l40 low_top_l40 vdd low vdd sg13_lv_pmos w=64u l=0.4u ng=16
v_low_top_l40 low_top_l40 top 0
xn_low_bottom_l40 low_bottom_l40 0 low 0 sg13_lv_nmos w=32u l=0.4u ng=8
xp_low_bottom_l40 low_bottom_l40 vdd low vdd sg13_lv_pmos w=64u l=0.4u ng=16
v_low_bottom_l40 low_bottom_l40 bottom 0

* NMOS 32 um, PMOS 64 um, L = 0.5 um
xn_on_l50 on_l50 vdd sweep 0 sg13_lv_nmos w=32u l=0.5u ng=8
xp_on_l50 on_l50 0 sweep vdd sg13_lv_pmos w=64u l=0.5u ng=16
i_on_l50 on_l50 0 10u
xn_full_top_l50 full_top_l50 0 full 0 sg13_lv_nmos w=32u l=0.5u ng=8
xp_full_top_l50 full_top_l50 vdd full vdd sg13_lv_pmos w=64u l=0.5u ng=16
v_full_top_l50 full_top_l50 top 0
xn_full_bottom_l50 full_bottom_l50 0 full 0 sg13_lv_nmos w=32u l=0.5u ng=8
xp_full_bottom_l50 full_bottom_l50 vdd full vdd sg13_lv_pmos w=64u l=0.5u ng=16
v_full_bottom_l50 full_bottom_l50 bottom 0
xn_low_top_l50 low_top_l50 0 low 0 sg13_lv_nmos w=32u l=0.5u ng=8
xp_low_top_l50 low_top_l50 vdd low vdd sg13_lv_pmos w=64u l=0.5u ng=16
v_low_top_l50 low_top_l50 top 0
xn_low_bottom_l50 low_bottom_l50 0 low 0 sg13_lv_nmos w=32u l=0.5u ng=8
xp_low_bottom_l50 low_bottom_l50 vdd low vdd sg13_lv_pmos w=64u l=0.5u ng=16
v_low_bottom_l50 low_bottom_l50 bottom 0

* NMOS 32 um, PMOS 64 um, L = 0.7 um
xn_on_l70 on_l70 vdd sweep 0 sg13_lv_nmos w=32u l=0.7u ng=8
xp_on_l70 on_l70 0 sweep vdd sg13_lv_pmos w=64u l=0.7u ng=16
i_on_l70 on_l70 0 10u
xn_full_top_l70 full_top_l70 0 full 0 sg13_lv_nmos w=32u l=0.7u ng=8
xp_full_top_l70 full_top_l70 vdd full vdd sg13_lv_pmos w=64u l=0.7u ng=16
v_full_top_l70 full_top_l70 top 0
xn_full_bottom_l70 full_bottom_l70 0 full 0 sg13_lv_nmos w=32u l=0.7u ng=8
xp_full_bottom_l70 full_bottom_l70 vdd full vdd sg13_lv_pmos w=64u l=0.7u ng=16
v_full_bottom_l70 full_bottom_l70 bottom 0
xn_low_top_l70 low_top_l70 0 low 0 sg13_lv_nmos w=32u l=0.7u ng=8
xp_low_top_l70 low_top_l70 vdd low vdd sg13_lv_pmos w=64u l=0.7u ng=16
v_low_top_l70 low_top_l70 top 0
xn_low_bottom_l70 low_bottom_l70 0 low 0 sg13_lv_nmos w=32u l=0.7u ng=8
xp_low_bottom_l70 low_bottom_l70 vdd low vdd sg13_lv_pmos w=64u l=0.7u ng=16
v_low_bottom_l70 low_bottom_l70 bottom 0

* NMOS 60 um, PMOS 120 um, L = 0.13 um
xn_on_w60l13 on_w60l13 vdd sweep 0 sg13_lv_nmos w=60u l=0.13u ng=15
xp_on_w60l13 on_w60l13 0 sweep vdd sg13_lv_pmos w=120u l=0.13u ng=30
i_on_w60l13 on_w60l13 0 10u
xn_full_top_w60l13 full_top_w60l13 0 full 0 sg13_lv_nmos w=60u l=0.13u ng=15
xp_full_top_w60l13 full_top_w60l13 vdd full vdd sg13_lv_pmos w=120u l=0.13u ng=30
v_full_top_w60l13 full_top_w60l13 top 0
xn_full_bottom_w60l13 full_bottom_w60l13 0 full 0 sg13_lv_nmos w=60u l=0.13u ng=15
xp_full_bottom_w60l13 full_bottom_w60l13 vdd full vdd sg13_lv_pmos w=120u l=0.13u ng=30
v_full_bottom_w60l13 full_bottom_w60l13 bottom 0
xn_low_top_w60l13 low_top_w60l13 0 low 0 sg13_lv_nmos w=60u l=0.13u ng=15
xp_low_top_w60l13 low_top_w60l13 vdd low vdd sg13_lv_pmos w=120u l=0.13u ng=30
v_low_top_w60l13 low_top_w60l13 top 0
xn_low_bottom_w60l13 low_bottom_w60l13 0 low 0 sg13_lv_nmos w=60u l=0.13u ng=15
xp_low_bottom_w60l13 low_bottom_w60l13 vdd low vdd sg13_lv_pmos w=120u l=0.13u ng=30
v_low_bottom_w60l13 low_bottom_w60l13 bottom 0

* NMOS 60 um, PMOS 120 um, L = 0.3 um
xn_on_w60l30 on_w60l30 vdd sweep 0 sg13_lv_nmos w=60u l=0.3u ng=15
xp_on_w60l30 on_w60l30 0 sweep vdd sg13_lv_pmos w=120u l=0.3u ng=30
i_on_w60l30 on_w60l30 0 10u
xn_full_top_w60l30 full_top_w60l30 0 full 0 sg13_lv_nmos w=60u l=0.3u ng=15
xp_full_top_w60l30 full_top_w60l30 vdd full vdd sg13_lv_pmos w=120u l=0.3u ng=30
v_full_top_w60l30 full_top_w60l30 top 0
xn_full_bottom_w60l30 full_bottom_w60l30 0 full 0 sg13_lv_nmos w=60u l=0.3u ng=15
xp_full_bottom_w60l30 full_bottom_w60l30 vdd full vdd sg13_lv_pmos w=120u l=0.3u ng=30
v_full_bottom_w60l30 full_bottom_w60l30 bottom 0
xn_low_top_w60l30 low_top_w60l30 0 low 0 sg13_lv_nmos w=60u l=0.3u ng=15
xp_low_top_w60l30 low_top_w60l30 vdd low vdd sg13_lv_pmos w=120u l=0.3u ng=30
v_low_top_w60l30 low_top_w60l30 top 0
xn_low_bottom_w60l30 low_bottom_w60l30 0 low 0 sg13_lv_nmos w=60u l=0.3u ng=15
xp_low_bottom_w60l30 low_bottom_w60l30 vdd low vdd sg13_lv_pmos w=120u l=0.3u ng=30
v_low_bottom_w60l30 low_bottom_w60l30 bottom 0

* NMOS 48 um, PMOS 96 um, L = 0.5 um
xn_on_w48l50 on_w48l50 vdd sweep 0 sg13_lv_nmos w=48u l=0.5u ng=12
xp_on_w48l50 on_w48l50 0 sweep vdd sg13_lv_pmos w=96u l=0.5u ng=24
i_on_w48l50 on_w48l50 0 10u
xn_full_top_w48l50 full_top_w48l50 0 full 0 sg13_lv_nmos w=48u l=0.5u ng=12
xp_full_top_w48l50 full_top_w48l50 vdd full vdd sg13_lv_pmos w=96u l=0.5u ng=24
v_full_top_w48l50 full_top_w48l50 top 0
xn_full_bottom_w48l50 full_bottom_w48l50 0 full 0 sg13_lv_nmos w=48u l=0.5u ng=12
xp_full_bottom_w48l50 full_bottom_w48l50 vdd full vdd sg13_lv_pmos w=96u l=0.5u ng=24
v_full_bottom_w48l50 full_bottom_w48l50 bottom 0
xn_low_top_w48l50 low_top_w48l50 0 low 0 sg13_lv_nmos w=48u l=0.5u ng=12
xp_low_top_w48l50 low_top_w48l50 vdd low vdd sg13_lv_pmos w=96u l=0.5u ng=24
v_low_top_w48l50 low_top_w48l50 top 0
xn_low_bottom_w48l50 low_bottom_w48l50 0 low 0 sg13_lv_nmos w=48u l=0.5u ng=12
xp_low_bottom_w48l50 low_bottom_w48l50 vdd low vdd sg13_lv_pmos w=96u l=0.5u ng=24
v_low_bottom_w48l50 low_bottom_w48l50 bottom 0

* NMOS 64 um, PMOS 128 um, L = 0.7 um
xn_on_w64l70 on_w64l70 vdd sweep 0 sg13_lv_nmos w=64u l=0.7u ng=16
xp_on_w64l70 on_w64l70 0 sweep vdd sg13_lv_pmos w=128u l=0.7u ng=32
i_on_w64l70 on_w64l70 0 10u
xn_full_top_w64l70 full_top_w64l70 0 full 0 sg13_lv_nmos w=64u l=0.7u ng=16
xp_full_top_w64l70 full_top_w64l70 vdd full vdd sg13_lv_pmos w=128u l=0.7u ng=32
v_full_top_w64l70 full_top_w64l70 top 0
xn_full_bottom_w64l70 full_bottom_w64l70 0 full 0 sg13_lv_nmos w=64u l=0.7u ng=16
xp_full_bottom_w64l70 full_bottom_w64l70 vdd full vdd sg13_lv_pmos w=128u l=0.7u ng=32
v_full_bottom_w64l70 full_bottom_w64l70 bottom 0
xn_low_top_w64l70 low_top_w64l70 0 low 0 sg13_lv_nmos w=64u l=0.7u ng=16
xp_low_top_w64l70 low_top_w64l70 vdd low vdd sg13_lv_pmos w=128u l=0.7u ng=32
v_low_top_w64l70 low_top_w64l70 top 0
xn_low_bottom_w64l70 low_bottom_w64l70 0 low 0 sg13_lv_nmos w=64u l=0.7u ng=16
xp_low_bottom_w64l70 low_bottom_w64l70 vdd low vdd sg13_lv_pmos w=128u l=0.7u ng=32
v_low_bottom_w64l70 low_bottom_w64l70 bottom 0

* The drawn cell in the same places: channel 0 from the sweep for the
* on-resistance, and channel 1's P pin at 1.1 V, its N pin at 0.1 V, with INP
* and INN held at 1.0 and 0.2 V by channel 0's own pins
xcell_on sweep sweep sweep sweep sweep sweep sweep sweep 0 0 0 on_cell on_cell_n vdd 0 binmod_inmux
i_on_cell on_cell 0 10u
i_on_cell_n on_cell_n 0 10u
xcell_off top bottom full low mid mid mid mid 0 0 0 top_cell bottom_cell vdd 0 binmod_inmux
v_top_cell top_cell top 0
v_bottom_cell bottom_cell bottom 0

.control
* Off leakage from the 1.1 V pin into the lower node (nA), and for each pin
* the conductance by which it moves the difference of the two nodes' currents
* (nS), from 1 mV on the pin. That difference reaches INP - INN.
op
let d = i(v_full_bottom_l13) - i(v_full_top_l13)
set dfull_l13 = "$&d"
let d = i(v_low_bottom_l13) - i(v_low_top_l13)
set dlow_l13 = "$&d"
let leak = i(v_full_bottom_l13) * 1e9
set leak_l13 = "$&leak"
let d = i(v_full_bottom_l20) - i(v_full_top_l20)
set dfull_l20 = "$&d"
let d = i(v_low_bottom_l20) - i(v_low_top_l20)
set dlow_l20 = "$&d"
let leak = i(v_full_bottom_l20) * 1e9
set leak_l20 = "$&leak"
let d = i(v_full_bottom_l25) - i(v_full_top_l25)
set dfull_l25 = "$&d"
let d = i(v_low_bottom_l25) - i(v_low_top_l25)
set dlow_l25 = "$&d"
let leak = i(v_full_bottom_l25) * 1e9
set leak_l25 = "$&leak"
let d = i(v_full_bottom_l30) - i(v_full_top_l30)
set dfull_l30 = "$&d"
let d = i(v_low_bottom_l30) - i(v_low_top_l30)
set dlow_l30 = "$&d"
let leak = i(v_full_bottom_l30) * 1e9
set leak_l30 = "$&leak"
let d = i(v_full_bottom_l35) - i(v_full_top_l35)
set dfull_l35 = "$&d"
let d = i(v_low_bottom_l35) - i(v_low_top_l35)
set dlow_l35 = "$&d"
let leak = i(v_full_bottom_l35) * 1e9
set leak_l35 = "$&leak"
let d = i(v_full_bottom_l40) - i(v_full_top_l40)
set dfull_l40 = "$&d"
let d = i(v_low_bottom_l40) - i(v_low_top_l40)
set dlow_l40 = "$&d"
let leak = i(v_full_bottom_l40) * 1e9
set leak_l40 = "$&leak"
let d = i(v_full_bottom_l50) - i(v_full_top_l50)
set dfull_l50 = "$&d"
let d = i(v_low_bottom_l50) - i(v_low_top_l50)
set dlow_l50 = "$&d"
let leak = i(v_full_bottom_l50) * 1e9
set leak_l50 = "$&leak"
let d = i(v_full_bottom_l70) - i(v_full_top_l70)
set dfull_l70 = "$&d"
let d = i(v_low_bottom_l70) - i(v_low_top_l70)
set dlow_l70 = "$&d"
let leak = i(v_full_bottom_l70) * 1e9
set leak_l70 = "$&leak"
let d = i(v_full_bottom_w60l13) - i(v_full_top_w60l13)
set dfull_w60l13 = "$&d"
let d = i(v_low_bottom_w60l13) - i(v_low_top_w60l13)
set dlow_w60l13 = "$&d"
let leak = i(v_full_bottom_w60l13) * 1e9
set leak_w60l13 = "$&leak"
let d = i(v_full_bottom_w60l30) - i(v_full_top_w60l30)
set dfull_w60l30 = "$&d"
let d = i(v_low_bottom_w60l30) - i(v_low_top_w60l30)
set dlow_w60l30 = "$&d"
let leak = i(v_full_bottom_w60l30) * 1e9
set leak_w60l30 = "$&leak"
let d = i(v_full_bottom_w48l50) - i(v_full_top_w48l50)
set dfull_w48l50 = "$&d"
let d = i(v_low_bottom_w48l50) - i(v_low_top_w48l50)
set dlow_w48l50 = "$&d"
let leak = i(v_full_bottom_w48l50) * 1e9
set leak_w48l50 = "$&leak"
let d = i(v_full_bottom_w64l70) - i(v_full_top_w64l70)
set dfull_w64l70 = "$&d"
let d = i(v_low_bottom_w64l70) - i(v_low_top_w64l70)
set dlow_w64l70 = "$&d"
let leak = i(v_full_bottom_w64l70) * 1e9
set leak_w64l70 = "$&leak"
let d = i(v_bottom_cell) - i(v_top_cell)
set dcell = "$&d"
alter vfull dc = 1.101
op
let g = (i(v_full_bottom_l13) - i(v_full_top_l13) - $dfull_l13) / 1m * 1e9
set gfull_l13 = "$&g"
let g = (i(v_full_bottom_l20) - i(v_full_top_l20) - $dfull_l20) / 1m * 1e9
set gfull_l20 = "$&g"
let g = (i(v_full_bottom_l25) - i(v_full_top_l25) - $dfull_l25) / 1m * 1e9
set gfull_l25 = "$&g"
let g = (i(v_full_bottom_l30) - i(v_full_top_l30) - $dfull_l30) / 1m * 1e9
set gfull_l30 = "$&g"
let g = (i(v_full_bottom_l35) - i(v_full_top_l35) - $dfull_l35) / 1m * 1e9
set gfull_l35 = "$&g"
let g = (i(v_full_bottom_l40) - i(v_full_top_l40) - $dfull_l40) / 1m * 1e9
set gfull_l40 = "$&g"
let g = (i(v_full_bottom_l50) - i(v_full_top_l50) - $dfull_l50) / 1m * 1e9
set gfull_l50 = "$&g"
let g = (i(v_full_bottom_l70) - i(v_full_top_l70) - $dfull_l70) / 1m * 1e9
set gfull_l70 = "$&g"
let g = (i(v_full_bottom_w60l13) - i(v_full_top_w60l13) - $dfull_w60l13) / 1m * 1e9
set gfull_w60l13 = "$&g"
let g = (i(v_full_bottom_w60l30) - i(v_full_top_w60l30) - $dfull_w60l30) / 1m * 1e9
set gfull_w60l30 = "$&g"
let g = (i(v_full_bottom_w48l50) - i(v_full_top_w48l50) - $dfull_w48l50) / 1m * 1e9
set gfull_w48l50 = "$&g"
let g = (i(v_full_bottom_w64l70) - i(v_full_top_w64l70) - $dfull_w64l70) / 1m * 1e9
set gfull_w64l70 = "$&g"
let g = (i(v_bottom_cell) - i(v_top_cell) - $dcell) / 1m * 1e9
set gfull_cell = "$&g"
alter vfull dc = 1.1
alter vlow dc = 0.101
op
let g = (i(v_low_bottom_l13) - i(v_low_top_l13) - $dlow_l13) / 1m * 1e9
set glow_l13 = "$&g"
let g = (i(v_low_bottom_l20) - i(v_low_top_l20) - $dlow_l20) / 1m * 1e9
set glow_l20 = "$&g"
let g = (i(v_low_bottom_l25) - i(v_low_top_l25) - $dlow_l25) / 1m * 1e9
set glow_l25 = "$&g"
let g = (i(v_low_bottom_l30) - i(v_low_top_l30) - $dlow_l30) / 1m * 1e9
set glow_l30 = "$&g"
let g = (i(v_low_bottom_l35) - i(v_low_top_l35) - $dlow_l35) / 1m * 1e9
set glow_l35 = "$&g"
let g = (i(v_low_bottom_l40) - i(v_low_top_l40) - $dlow_l40) / 1m * 1e9
set glow_l40 = "$&g"
let g = (i(v_low_bottom_l50) - i(v_low_top_l50) - $dlow_l50) / 1m * 1e9
set glow_l50 = "$&g"
let g = (i(v_low_bottom_l70) - i(v_low_top_l70) - $dlow_l70) / 1m * 1e9
set glow_l70 = "$&g"
let g = (i(v_low_bottom_w60l13) - i(v_low_top_w60l13) - $dlow_w60l13) / 1m * 1e9
set glow_w60l13 = "$&g"
let g = (i(v_low_bottom_w60l30) - i(v_low_top_w60l30) - $dlow_w60l30) / 1m * 1e9
set glow_w60l30 = "$&g"
let g = (i(v_low_bottom_w48l50) - i(v_low_top_w48l50) - $dlow_w48l50) / 1m * 1e9
set glow_w48l50 = "$&g"
let g = (i(v_low_bottom_w64l70) - i(v_low_top_w64l70) - $dlow_w64l70) / 1m * 1e9
set glow_w64l70 = "$&g"
let g = (i(v_bottom_cell) - i(v_top_cell) - $dcell) / 1m * 1e9
set glow_cell = "$&g"

* peak on-resistance and the pin voltage where it falls
dc vsweep 0.1 1.1 0.005
let ron = (v(sweep) - v(on_l13)) / 10u
let peak = vecmax(ron)
let at = vecmax((ron >= peak) * v(sweep))
echo "inmux_length_scan: l13 peak $&peak Ohm at $&at V, off leakage $leak_l13 nA, from the 1.1 V pin $gfull_l13 nS, from the 0.1 V pin $glow_l13 nS"
echo "ron_l13 = $&peak"
echo "gfull_l13_ns = $gfull_l13"
echo "glow_l13_ns = $glow_l13"
let ron = (v(sweep) - v(on_l20)) / 10u
let peak = vecmax(ron)
let at = vecmax((ron >= peak) * v(sweep))
echo "inmux_length_scan: l20 peak $&peak Ohm at $&at V, off leakage $leak_l20 nA, from the 1.1 V pin $gfull_l20 nS, from the 0.1 V pin $glow_l20 nS"
echo "ron_l20 = $&peak"
echo "gfull_l20_ns = $gfull_l20"
echo "glow_l20_ns = $glow_l20"
let ron = (v(sweep) - v(on_l25)) / 10u
let peak = vecmax(ron)
let at = vecmax((ron >= peak) * v(sweep))
echo "inmux_length_scan: l25 peak $&peak Ohm at $&at V, off leakage $leak_l25 nA, from the 1.1 V pin $gfull_l25 nS, from the 0.1 V pin $glow_l25 nS"
echo "ron_l25 = $&peak"
echo "gfull_l25_ns = $gfull_l25"
echo "glow_l25_ns = $glow_l25"
let ron = (v(sweep) - v(on_l30)) / 10u
let peak = vecmax(ron)
let at = vecmax((ron >= peak) * v(sweep))
echo "inmux_length_scan: l30 peak $&peak Ohm at $&at V, off leakage $leak_l30 nA, from the 1.1 V pin $gfull_l30 nS, from the 0.1 V pin $glow_l30 nS"
echo "ron_l30 = $&peak"
echo "gfull_l30_ns = $gfull_l30"
echo "glow_l30_ns = $glow_l30"
let ron = (v(sweep) - v(on_l35)) / 10u
let peak = vecmax(ron)
let at = vecmax((ron >= peak) * v(sweep))
echo "inmux_length_scan: l35 peak $&peak Ohm at $&at V, off leakage $leak_l35 nA, from the 1.1 V pin $gfull_l35 nS, from the 0.1 V pin $glow_l35 nS"
echo "ron_l35 = $&peak"
echo "gfull_l35_ns = $gfull_l35"
echo "glow_l35_ns = $glow_l35"
let ron = (v(sweep) - v(on_l40)) / 10u
let peak = vecmax(ron)
let at = vecmax((ron >= peak) * v(sweep))
echo "inmux_length_scan: l40 peak $&peak Ohm at $&at V, off leakage $leak_l40 nA, from the 1.1 V pin $gfull_l40 nS, from the 0.1 V pin $glow_l40 nS"
echo "ron_l40 = $&peak"
echo "gfull_l40_ns = $gfull_l40"
echo "glow_l40_ns = $glow_l40"
let ron = (v(sweep) - v(on_l50)) / 10u
let peak = vecmax(ron)
let at = vecmax((ron >= peak) * v(sweep))
echo "inmux_length_scan: l50 peak $&peak Ohm at $&at V, off leakage $leak_l50 nA, from the 1.1 V pin $gfull_l50 nS, from the 0.1 V pin $glow_l50 nS"
echo "ron_l50 = $&peak"
echo "gfull_l50_ns = $gfull_l50"
echo "glow_l50_ns = $glow_l50"
let ron = (v(sweep) - v(on_l70)) / 10u
let peak = vecmax(ron)
let at = vecmax((ron >= peak) * v(sweep))
echo "inmux_length_scan: l70 peak $&peak Ohm at $&at V, off leakage $leak_l70 nA, from the 1.1 V pin $gfull_l70 nS, from the 0.1 V pin $glow_l70 nS"
echo "ron_l70 = $&peak"
echo "gfull_l70_ns = $gfull_l70"
echo "glow_l70_ns = $glow_l70"
let ron = (v(sweep) - v(on_w60l13)) / 10u
let peak = vecmax(ron)
let at = vecmax((ron >= peak) * v(sweep))
echo "inmux_length_scan: w60l13 peak $&peak Ohm at $&at V, off leakage $leak_w60l13 nA, from the 1.1 V pin $gfull_w60l13 nS, from the 0.1 V pin $glow_w60l13 nS"
echo "ron_w60l13 = $&peak"
echo "gfull_w60l13_ns = $gfull_w60l13"
echo "glow_w60l13_ns = $glow_w60l13"
let ron = (v(sweep) - v(on_w60l30)) / 10u
let peak = vecmax(ron)
let at = vecmax((ron >= peak) * v(sweep))
echo "inmux_length_scan: w60l30 peak $&peak Ohm at $&at V, off leakage $leak_w60l30 nA, from the 1.1 V pin $gfull_w60l30 nS, from the 0.1 V pin $glow_w60l30 nS"
echo "ron_w60l30 = $&peak"
echo "gfull_w60l30_ns = $gfull_w60l30"
echo "glow_w60l30_ns = $glow_w60l30"
let ron = (v(sweep) - v(on_w48l50)) / 10u
let peak = vecmax(ron)
let at = vecmax((ron >= peak) * v(sweep))
echo "inmux_length_scan: w48l50 peak $&peak Ohm at $&at V, off leakage $leak_w48l50 nA, from the 1.1 V pin $gfull_w48l50 nS, from the 0.1 V pin $glow_w48l50 nS"
echo "ron_w48l50 = $&peak"
echo "gfull_w48l50_ns = $gfull_w48l50"
echo "glow_w48l50_ns = $glow_w48l50"
let ron = (v(sweep) - v(on_w64l70)) / 10u
let peak = vecmax(ron)
let at = vecmax((ron >= peak) * v(sweep))
echo "inmux_length_scan: w64l70 peak $&peak Ohm at $&at V, off leakage $leak_w64l70 nA, from the 1.1 V pin $gfull_w64l70 nS, from the 0.1 V pin $glow_w64l70 nS"
echo "ron_w64l70 = $&peak"
echo "gfull_w64l70_ns = $gfull_w64l70"
echo "glow_w64l70_ns = $glow_w64l70"
let ron = (v(sweep) - v(on_cell)) / 10u
let peak = vecmax(ron)
let at = vecmax((ron >= peak) * v(sweep))
echo "inmux_length_scan: cell peak $&peak Ohm at $&at V, from the 1.1 V pin $gfull_cell nS, from the 0.1 V pin $glow_cell nS"
echo "ron_cell = $&peak"
echo "gfull_cell_ns = $gfull_cell"
echo "glow_cell_ns = $glow_cell"
.endc

.end
