.model sg13g2_lv_nmos_psp psp103va type = +1
+ swgeo = 1.0 swjunasym = 0.0 lvaro = 0.0 lap = 1e-08
+ wot = 0.0 dlq = '-1e-08 -((1-pre_layout)*1e-08 )' dwq = 0.0
+ toxo = '2e-09*sg13g2_lv_nmos_toxo' epsroxo = 4.0 toxovo = '2e-09*sg13g2_lv_nmos_toxo'
+ lov = 2e-08 cgbovl = 0.0
+ cfrw = '2e-16 / ng'

.model sg13g2_lv_pmos_psp psp103va type = -1
+ swgeo = 1.0 swjunasym = 0.0 lvaro = 1e-07 lvarl = -0.065 lap = 2e-08
+ wot = 1e-08 dlq = -1e-07 dwq = 1e-08
+ toxo = '2e-09*sg13g2_lv_pmos_toxo' epsroxo = 4.0 toxovo = 2e-09
+ lov = 1e-08 cgbovl = 1e-17
+ cfrw = '1e-16 / ng'
