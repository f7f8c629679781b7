* tg_mux on-resistance by hand at typical and VDD/2
* each device of one gate alone, as the mux bench biases it: in at 0.6 V, out 1 mV below,
* then 0.1 mV below
.lib cornerMOSlv.lib mos_tt
.temp 27

vdd vdd 0 1.2
vinn inn 0 0.6
vinp inp 0 0.6
vout out 0 0.599
XMN inn vdd out 0 sg13_lv_nmos w=200u l=0.13u ng=20 m=1
XMP out 0 inp vdd sg13_lv_pmos w=600u l=0.13u ng=60 m=1

.control
set num_threads=1
foreach offset 1e-3 1e-4
alter vout dc = 0.6 - $offset
op
let gds_n_ms = @n.xmn.nsg13_lv_nmos[gds] * 1000
let gds_p_ms = @n.xmp.nsg13_lv_pmos[gds] * 1000
let chord_n_ms = -i(vinn) / $offset * 1000
let chord_p_ms = -i(vinp) / $offset * 1000
let gm_gmb_n_ms = (@n.xmn.nsg13_lv_nmos[gm] + @n.xmn.nsg13_lv_nmos[gmb]) * 1000
let ron_gds_ohm = 1000 / (gds_n_ms + gds_p_ms)
let ron_chord_ohm = 1000 / (chord_n_ms + chord_p_ms)
echo offset $offset V
print gds_n_ms gds_p_ms chord_n_ms chord_p_ms gm_gmb_n_ms ron_gds_ohm ron_chord_ohm
end
.endc
.end
