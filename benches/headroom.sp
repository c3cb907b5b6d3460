whisper_drive headroom of every signal-path device, schematic only
* written by records/headroom.py, edit that script and run it again
.include ../ip/whisper_drive.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vsource source 0 1.2
rsource source inp 1k
xdut vdd 0 vdd inp out out 0 0 0 0 0 0 whisper_drive

* positive load current is drawn from out
iload out 0 dc 0

.nodeset v(xdut.ib)=0.7
.control
set num_threads=1
save v(out) v(vdd) v(xdut.xcore.a) v(xdut.xcore.b) v(xdut.xcore.lb)
+ v(xdut.xcore.iabp) v(xdut.xcore.iabn) v(xdut.xcore.xab.abp1) v(xdut.xcore.xab.abn1)
+ v(xdut.xcore.xab.abn2)
+ @n.xdut.xcore.xout.xmpout1.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xout.xmpout2.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xout.xmpout3.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xout.xmpout4.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xout.xmpout5.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xout.xmpout6.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xout.xmpout7.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xout.xmpout8.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xout.xmpout9.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xout.xmpout10.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xfc.xm1a.nsg13_hv_pmos[vds] @n.xdut.xcore.xfc.xm1a.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xfc.xm2a.nsg13_hv_pmos[vds] @n.xdut.xcore.xfc.xm2a.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xfc.xmpt.nsg13_hv_pmos[vds] @n.xdut.xcore.xfc.xmpt.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xfc.xmn3a.nsg13_hv_nmos[vds] @n.xdut.xcore.xfc.xmn3a.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xfc.xmn3b.nsg13_hv_nmos[vds] @n.xdut.xcore.xfc.xmn3b.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xfc.xmn4a.nsg13_hv_nmos[vds] @n.xdut.xcore.xfc.xmn4a.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xfc.xmn4b.nsg13_hv_nmos[vds] @n.xdut.xcore.xfc.xmn4b.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xfc.xmn5.nsg13_hv_nmos[vds] @n.xdut.xcore.xfc.xmn5.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xfc.xmn6.nsg13_hv_nmos[vds] @n.xdut.xcore.xfc.xmn6.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xfc.xmp3a.nsg13_hv_pmos[vds] @n.xdut.xcore.xfc.xmp3a.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xfc.xmp3b.nsg13_hv_pmos[vds] @n.xdut.xcore.xfc.xmp3b.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xfc.xmp4a.nsg13_hv_pmos[vds] @n.xdut.xcore.xfc.xmp4a.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xfc.xmp4b.nsg13_hv_pmos[vds] @n.xdut.xcore.xfc.xmp4b.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xfc.xmp5.nsg13_hv_pmos[vds] @n.xdut.xcore.xfc.xmp5.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xfc.xmp6.nsg13_hv_pmos[vds] @n.xdut.xcore.xfc.xmp6.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xab.xmabp.nsg13_hv_pmos[vds] @n.xdut.xcore.xab.xmabp.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xab.xmabn1.nsg13_hv_nmos[vds] @n.xdut.xcore.xab.xmabn1.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xab.xmabc1.nsg13_hv_nmos[vds] @n.xdut.xcore.xab.xmabc1.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xab.xmabnr1.nsg13_hv_nmos[vds] @n.xdut.xcore.xab.xmabnr1.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xab.xmabcr1.nsg13_hv_nmos[vds] @n.xdut.xcore.xab.xmabcr1.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xout.xmpout1.nsg13_hv_pmos[vds] @n.xdut.xcore.xout.xmpout1.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xout.xmnout1.nsg13_hv_nmos[vds] @n.xdut.xcore.xout.xmnout1.nsg13_hv_nmos[vdss]
dc iload -100u 100u 5u

* output device current and class-ab loop vds at rest, the sweep's point 20
let iout = @n.xdut.xcore.xout.xmpout1.nsg13_hv_pmos[ids] + @n.xdut.xcore.xout.xmpout2.nsg13_hv_pmos[ids] + @n.xdut.xcore.xout.xmpout3.nsg13_hv_pmos[ids] + @n.xdut.xcore.xout.xmpout4.nsg13_hv_pmos[ids] + @n.xdut.xcore.xout.xmpout5.nsg13_hv_pmos[ids] + @n.xdut.xcore.xout.xmpout6.nsg13_hv_pmos[ids] + @n.xdut.xcore.xout.xmpout7.nsg13_hv_pmos[ids] + @n.xdut.xcore.xout.xmpout8.nsg13_hv_pmos[ids] + @n.xdut.xcore.xout.xmpout9.nsg13_hv_pmos[ids] + @n.xdut.xcore.xout.xmpout10.nsg13_hv_pmos[ids]
let output_device_ua = 1e6*abs(iout[20])
echo "output_device_ua = $&output_device_ua"
let d1 = v(vdd)-v(xdut.xcore.xab.abp1)
let d2 = v(xdut.xcore.xab.abp1)-v(xdut.xcore.iabp)
let d3 = v(xdut.xcore.xab.abn1)
let d4 = v(xdut.xcore.xab.abn2)-v(xdut.xcore.xab.abn1)
let d5 = v(xdut.xcore.iabn)-v(xdut.xcore.xab.abn2)
let pair = v(xdut.xcore.a)-v(xdut.xcore.b)
let vds_d1_v = d1[20]
let vds_d2_v = d2[20]
let vds_d3_v = d3[20]
let vds_d4_v = d4[20]
let vds_d5_v = d5[20]
let vds_pair_v = pair[20]
echo "vds_d1_v = $&vds_d1_v"
echo "vds_d2_v = $&vds_d2_v"
echo "vds_d3_v = $&vds_d3_v"
echo "vds_d4_v = $&vds_d4_v"
echo "vds_d5_v = $&vds_d5_v"
echo "vds_pair_v = $&vds_pair_v"

* replica branch against the output branch at rest
let lb_minus_b = v(xdut.xcore.lb)-v(xdut.xcore.b)
let lb_minus_b_mv = 1000*lb_minus_b[20]
echo "lb_minus_b_mv = $&lb_minus_b_mv"

* vds - vdsat of each device while sinking 100 uA, at rest and while sourcing 100 uA
let m1a = abs(@n.xdut.xcore.xfc.xm1a.nsg13_hv_pmos[vds])-abs(@n.xdut.xcore.xfc.xm1a.nsg13_hv_pmos[vdss])
let m1a_sink_v = m1a[0]
echo "margin_m1a_sink_v = $&m1a_sink_v"
let m1a_rest_v = m1a[20]
echo "margin_m1a_rest_v = $&m1a_rest_v"
let m1a_source_v = m1a[40]
echo "margin_m1a_source_v = $&m1a_source_v"
let m2a = abs(@n.xdut.xcore.xfc.xm2a.nsg13_hv_pmos[vds])-abs(@n.xdut.xcore.xfc.xm2a.nsg13_hv_pmos[vdss])
let m2a_sink_v = m2a[0]
echo "margin_m2a_sink_v = $&m2a_sink_v"
let m2a_rest_v = m2a[20]
echo "margin_m2a_rest_v = $&m2a_rest_v"
let m2a_source_v = m2a[40]
echo "margin_m2a_source_v = $&m2a_source_v"
let mpt = abs(@n.xdut.xcore.xfc.xmpt.nsg13_hv_pmos[vds])-abs(@n.xdut.xcore.xfc.xmpt.nsg13_hv_pmos[vdss])
let mpt_sink_v = mpt[0]
echo "margin_mpt_sink_v = $&mpt_sink_v"
let mpt_rest_v = mpt[20]
echo "margin_mpt_rest_v = $&mpt_rest_v"
let mpt_source_v = mpt[40]
echo "margin_mpt_source_v = $&mpt_source_v"
let mn3a = abs(@n.xdut.xcore.xfc.xmn3a.nsg13_hv_nmos[vds])-abs(@n.xdut.xcore.xfc.xmn3a.nsg13_hv_nmos[vdss])
let mn3a_sink_v = mn3a[0]
echo "margin_mn3a_sink_v = $&mn3a_sink_v"
let mn3a_rest_v = mn3a[20]
echo "margin_mn3a_rest_v = $&mn3a_rest_v"
let mn3a_source_v = mn3a[40]
echo "margin_mn3a_source_v = $&mn3a_source_v"
let mn3b = abs(@n.xdut.xcore.xfc.xmn3b.nsg13_hv_nmos[vds])-abs(@n.xdut.xcore.xfc.xmn3b.nsg13_hv_nmos[vdss])
let mn3b_sink_v = mn3b[0]
echo "margin_mn3b_sink_v = $&mn3b_sink_v"
let mn3b_rest_v = mn3b[20]
echo "margin_mn3b_rest_v = $&mn3b_rest_v"
let mn3b_source_v = mn3b[40]
echo "margin_mn3b_source_v = $&mn3b_source_v"
let mn4a = abs(@n.xdut.xcore.xfc.xmn4a.nsg13_hv_nmos[vds])-abs(@n.xdut.xcore.xfc.xmn4a.nsg13_hv_nmos[vdss])
let mn4a_sink_v = mn4a[0]
echo "margin_mn4a_sink_v = $&mn4a_sink_v"
let mn4a_rest_v = mn4a[20]
echo "margin_mn4a_rest_v = $&mn4a_rest_v"
let mn4a_source_v = mn4a[40]
echo "margin_mn4a_source_v = $&mn4a_source_v"
let mn4b = abs(@n.xdut.xcore.xfc.xmn4b.nsg13_hv_nmos[vds])-abs(@n.xdut.xcore.xfc.xmn4b.nsg13_hv_nmos[vdss])
let mn4b_sink_v = mn4b[0]
echo "margin_mn4b_sink_v = $&mn4b_sink_v"
let mn4b_rest_v = mn4b[20]
echo "margin_mn4b_rest_v = $&mn4b_rest_v"
let mn4b_source_v = mn4b[40]
echo "margin_mn4b_source_v = $&mn4b_source_v"
let mn5 = abs(@n.xdut.xcore.xfc.xmn5.nsg13_hv_nmos[vds])-abs(@n.xdut.xcore.xfc.xmn5.nsg13_hv_nmos[vdss])
let mn5_sink_v = mn5[0]
echo "margin_mn5_sink_v = $&mn5_sink_v"
let mn5_rest_v = mn5[20]
echo "margin_mn5_rest_v = $&mn5_rest_v"
let mn5_source_v = mn5[40]
echo "margin_mn5_source_v = $&mn5_source_v"
let mn6 = abs(@n.xdut.xcore.xfc.xmn6.nsg13_hv_nmos[vds])-abs(@n.xdut.xcore.xfc.xmn6.nsg13_hv_nmos[vdss])
let mn6_sink_v = mn6[0]
echo "margin_mn6_sink_v = $&mn6_sink_v"
let mn6_rest_v = mn6[20]
echo "margin_mn6_rest_v = $&mn6_rest_v"
let mn6_source_v = mn6[40]
echo "margin_mn6_source_v = $&mn6_source_v"
let mp3a = abs(@n.xdut.xcore.xfc.xmp3a.nsg13_hv_pmos[vds])-abs(@n.xdut.xcore.xfc.xmp3a.nsg13_hv_pmos[vdss])
let mp3a_sink_v = mp3a[0]
echo "margin_mp3a_sink_v = $&mp3a_sink_v"
let mp3a_rest_v = mp3a[20]
echo "margin_mp3a_rest_v = $&mp3a_rest_v"
let mp3a_source_v = mp3a[40]
echo "margin_mp3a_source_v = $&mp3a_source_v"
let mp3b = abs(@n.xdut.xcore.xfc.xmp3b.nsg13_hv_pmos[vds])-abs(@n.xdut.xcore.xfc.xmp3b.nsg13_hv_pmos[vdss])
let mp3b_sink_v = mp3b[0]
echo "margin_mp3b_sink_v = $&mp3b_sink_v"
let mp3b_rest_v = mp3b[20]
echo "margin_mp3b_rest_v = $&mp3b_rest_v"
let mp3b_source_v = mp3b[40]
echo "margin_mp3b_source_v = $&mp3b_source_v"
let mp4a = abs(@n.xdut.xcore.xfc.xmp4a.nsg13_hv_pmos[vds])-abs(@n.xdut.xcore.xfc.xmp4a.nsg13_hv_pmos[vdss])
let mp4a_sink_v = mp4a[0]
echo "margin_mp4a_sink_v = $&mp4a_sink_v"
let mp4a_rest_v = mp4a[20]
echo "margin_mp4a_rest_v = $&mp4a_rest_v"
let mp4a_source_v = mp4a[40]
echo "margin_mp4a_source_v = $&mp4a_source_v"
let mp4b = abs(@n.xdut.xcore.xfc.xmp4b.nsg13_hv_pmos[vds])-abs(@n.xdut.xcore.xfc.xmp4b.nsg13_hv_pmos[vdss])
let mp4b_sink_v = mp4b[0]
echo "margin_mp4b_sink_v = $&mp4b_sink_v"
let mp4b_rest_v = mp4b[20]
echo "margin_mp4b_rest_v = $&mp4b_rest_v"
let mp4b_source_v = mp4b[40]
echo "margin_mp4b_source_v = $&mp4b_source_v"
let mp5 = abs(@n.xdut.xcore.xfc.xmp5.nsg13_hv_pmos[vds])-abs(@n.xdut.xcore.xfc.xmp5.nsg13_hv_pmos[vdss])
let mp5_sink_v = mp5[0]
echo "margin_mp5_sink_v = $&mp5_sink_v"
let mp5_rest_v = mp5[20]
echo "margin_mp5_rest_v = $&mp5_rest_v"
let mp5_source_v = mp5[40]
echo "margin_mp5_source_v = $&mp5_source_v"
let mp6 = abs(@n.xdut.xcore.xfc.xmp6.nsg13_hv_pmos[vds])-abs(@n.xdut.xcore.xfc.xmp6.nsg13_hv_pmos[vdss])
let mp6_sink_v = mp6[0]
echo "margin_mp6_sink_v = $&mp6_sink_v"
let mp6_rest_v = mp6[20]
echo "margin_mp6_rest_v = $&mp6_rest_v"
let mp6_source_v = mp6[40]
echo "margin_mp6_source_v = $&mp6_source_v"
let mabp = abs(@n.xdut.xcore.xab.xmabp.nsg13_hv_pmos[vds])-abs(@n.xdut.xcore.xab.xmabp.nsg13_hv_pmos[vdss])
let mabp_sink_v = mabp[0]
echo "margin_mabp_sink_v = $&mabp_sink_v"
let mabp_rest_v = mabp[20]
echo "margin_mabp_rest_v = $&mabp_rest_v"
let mabp_source_v = mabp[40]
echo "margin_mabp_source_v = $&mabp_source_v"
let mabn1 = abs(@n.xdut.xcore.xab.xmabn1.nsg13_hv_nmos[vds])-abs(@n.xdut.xcore.xab.xmabn1.nsg13_hv_nmos[vdss])
let mabn1_sink_v = mabn1[0]
echo "margin_mabn1_sink_v = $&mabn1_sink_v"
let mabn1_rest_v = mabn1[20]
echo "margin_mabn1_rest_v = $&mabn1_rest_v"
let mabn1_source_v = mabn1[40]
echo "margin_mabn1_source_v = $&mabn1_source_v"
let mabc1 = abs(@n.xdut.xcore.xab.xmabc1.nsg13_hv_nmos[vds])-abs(@n.xdut.xcore.xab.xmabc1.nsg13_hv_nmos[vdss])
let mabc1_sink_v = mabc1[0]
echo "margin_mabc1_sink_v = $&mabc1_sink_v"
let mabc1_rest_v = mabc1[20]
echo "margin_mabc1_rest_v = $&mabc1_rest_v"
let mabc1_source_v = mabc1[40]
echo "margin_mabc1_source_v = $&mabc1_source_v"
let mabnr1 = abs(@n.xdut.xcore.xab.xmabnr1.nsg13_hv_nmos[vds])-abs(@n.xdut.xcore.xab.xmabnr1.nsg13_hv_nmos[vdss])
let mabnr1_sink_v = mabnr1[0]
echo "margin_mabnr1_sink_v = $&mabnr1_sink_v"
let mabnr1_rest_v = mabnr1[20]
echo "margin_mabnr1_rest_v = $&mabnr1_rest_v"
let mabnr1_source_v = mabnr1[40]
echo "margin_mabnr1_source_v = $&mabnr1_source_v"
let mabcr1 = abs(@n.xdut.xcore.xab.xmabcr1.nsg13_hv_nmos[vds])-abs(@n.xdut.xcore.xab.xmabcr1.nsg13_hv_nmos[vdss])
let mabcr1_sink_v = mabcr1[0]
echo "margin_mabcr1_sink_v = $&mabcr1_sink_v"
let mabcr1_rest_v = mabcr1[20]
echo "margin_mabcr1_rest_v = $&mabcr1_rest_v"
let mabcr1_source_v = mabcr1[40]
echo "margin_mabcr1_source_v = $&mabcr1_source_v"
let mpout1 = abs(@n.xdut.xcore.xout.xmpout1.nsg13_hv_pmos[vds])-abs(@n.xdut.xcore.xout.xmpout1.nsg13_hv_pmos[vdss])
let mpout1_sink_v = mpout1[0]
echo "margin_mpout1_sink_v = $&mpout1_sink_v"
let mpout1_rest_v = mpout1[20]
echo "margin_mpout1_rest_v = $&mpout1_rest_v"
let mpout1_source_v = mpout1[40]
echo "margin_mpout1_source_v = $&mpout1_source_v"
let mnout1 = abs(@n.xdut.xcore.xout.xmnout1.nsg13_hv_nmos[vds])-abs(@n.xdut.xcore.xout.xmnout1.nsg13_hv_nmos[vdss])
let mnout1_sink_v = mnout1[0]
echo "margin_mnout1_sink_v = $&mnout1_sink_v"
let mnout1_rest_v = mnout1[20]
echo "margin_mnout1_rest_v = $&mnout1_rest_v"
let mnout1_source_v = mnout1[40]
echo "margin_mnout1_source_v = $&mnout1_source_v"
.endc
.end
