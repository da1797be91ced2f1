* static logic pins at the deck's levels cal_v to t0_v, each through 200 ohm (a pad driver)
vcal cal_src 0 {cal_v}
rcal cal_src cal 200
vswap swap_src 0 {swap_v}
rswap swap_src swap 200
vcmpclk cmpclk_src 0 {cmpclk_v}
rcmpclk cmpclk_src cmp_clk 200
vt5 t5_src 0 {t5_v}
rt5 t5_src t5 200
vt4 t4_src 0 {t4_v}
rt4 t4_src t4 200
vt3 t3_src 0 {t3_v}
rt3 t3_src t3 200
vt2 t2_src 0 {t2_v}
rt2 t2_src t2 200
vt1 t1_src 0 {t1_v}
rt1 t1_src t1 200
vt0 t0_src 0 {t0_v}
rt0 t0_src t0 200

