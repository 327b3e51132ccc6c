* review_headroom: saturation margin of every core device, rf tone on

.param frf=3.5e9 prf=-30 rfon=1 vtone=0 sym=0
.include surroundings.spice

.save @n.xdut.xip.xcore.xgm.xmp.nsg13_lv_nmos[vds] @n.xdut.xip.xcore.xgm.xmp.nsg13_lv_nmos[vdss]
.save @n.xdut.xip.xcore.xgm.xmn.nsg13_lv_nmos[vds] @n.xdut.xip.xcore.xgm.xmn.nsg13_lv_nmos[vdss]
.save @n.xdut.xip.xcore.xquad.xmap.nsg13_lv_nmos[vds] @n.xdut.xip.xcore.xquad.xmap.nsg13_lv_nmos[vdss]
.save @n.xdut.xip.xcore.xquad.xmbp.nsg13_lv_nmos[vds] @n.xdut.xip.xcore.xquad.xmbp.nsg13_lv_nmos[vdss]
.save @n.xdut.xip.xcore.xquad.xmsp.nsg13_lv_nmos[vds] @n.xdut.xip.xcore.xquad.xmsp.nsg13_lv_nmos[vdss]
.save @n.xdut.xip.xcore.xquad.xman.nsg13_lv_nmos[vds] @n.xdut.xip.xcore.xquad.xman.nsg13_lv_nmos[vdss]
.save @n.xdut.xip.xcore.xquad.xmbn.nsg13_lv_nmos[vds] @n.xdut.xip.xcore.xquad.xmbn.nsg13_lv_nmos[vdss]
.save @n.xdut.xip.xcore.xquad.xmsn.nsg13_lv_nmos[vds] @n.xdut.xip.xcore.xquad.xmsn.nsg13_lv_nmos[vdss]
.save @n.xdut.xip.xcore.xload.xmlp.nsg13_lv_pmos[vds] @n.xdut.xip.xcore.xload.xmlp.nsg13_lv_pmos[vdss]
.save @n.xdut.xip.xcore.xload.xmln.nsg13_lv_pmos[vds] @n.xdut.xip.xcore.xload.xmln.nsg13_lv_pmos[vdss]

.control
tran 10p 300n 100n 10p
linearize @n.xdut.xip.xcore.xgm.xmp.nsg13_lv_nmos[vds] @n.xdut.xip.xcore.xgm.xmp.nsg13_lv_nmos[vdss] @n.xdut.xip.xcore.xgm.xmn.nsg13_lv_nmos[vds] @n.xdut.xip.xcore.xgm.xmn.nsg13_lv_nmos[vdss] @n.xdut.xip.xcore.xquad.xmap.nsg13_lv_nmos[vds] @n.xdut.xip.xcore.xquad.xmap.nsg13_lv_nmos[vdss] @n.xdut.xip.xcore.xquad.xmbp.nsg13_lv_nmos[vds] @n.xdut.xip.xcore.xquad.xmbp.nsg13_lv_nmos[vdss] @n.xdut.xip.xcore.xquad.xmsp.nsg13_lv_nmos[vds] @n.xdut.xip.xcore.xquad.xmsp.nsg13_lv_nmos[vdss] @n.xdut.xip.xcore.xquad.xman.nsg13_lv_nmos[vds] @n.xdut.xip.xcore.xquad.xman.nsg13_lv_nmos[vdss] @n.xdut.xip.xcore.xquad.xmbn.nsg13_lv_nmos[vds] @n.xdut.xip.xcore.xquad.xmbn.nsg13_lv_nmos[vdss] @n.xdut.xip.xcore.xquad.xmsn.nsg13_lv_nmos[vds] @n.xdut.xip.xcore.xquad.xmsn.nsg13_lv_nmos[vdss] @n.xdut.xip.xcore.xload.xmlp.nsg13_lv_pmos[vds] @n.xdut.xip.xcore.xload.xmlp.nsg13_lv_pmos[vdss] @n.xdut.xip.xcore.xload.xmln.nsg13_lv_pmos[vds] @n.xdut.xip.xcore.xload.xmln.nsg13_lv_pmos[vdss]
set wr_singlescale
set wr_vecnames
set numdgt=15
let vds_mp = @n.xdut.xip.xcore.xgm.xmp.nsg13_lv_nmos[vds]
let vdss_mp = @n.xdut.xip.xcore.xgm.xmp.nsg13_lv_nmos[vdss]
let vds_mn = @n.xdut.xip.xcore.xgm.xmn.nsg13_lv_nmos[vds]
let vdss_mn = @n.xdut.xip.xcore.xgm.xmn.nsg13_lv_nmos[vdss]
let vds_map = @n.xdut.xip.xcore.xquad.xmap.nsg13_lv_nmos[vds]
let vdss_map = @n.xdut.xip.xcore.xquad.xmap.nsg13_lv_nmos[vdss]
let vds_mbp = @n.xdut.xip.xcore.xquad.xmbp.nsg13_lv_nmos[vds]
let vdss_mbp = @n.xdut.xip.xcore.xquad.xmbp.nsg13_lv_nmos[vdss]
let vds_msp = @n.xdut.xip.xcore.xquad.xmsp.nsg13_lv_nmos[vds]
let vdss_msp = @n.xdut.xip.xcore.xquad.xmsp.nsg13_lv_nmos[vdss]
let vds_man = @n.xdut.xip.xcore.xquad.xman.nsg13_lv_nmos[vds]
let vdss_man = @n.xdut.xip.xcore.xquad.xman.nsg13_lv_nmos[vdss]
let vds_mbn = @n.xdut.xip.xcore.xquad.xmbn.nsg13_lv_nmos[vds]
let vdss_mbn = @n.xdut.xip.xcore.xquad.xmbn.nsg13_lv_nmos[vdss]
let vds_msn = @n.xdut.xip.xcore.xquad.xmsn.nsg13_lv_nmos[vds]
let vdss_msn = @n.xdut.xip.xcore.xquad.xmsn.nsg13_lv_nmos[vdss]
let vds_mlp = @n.xdut.xip.xcore.xload.xmlp.nsg13_lv_pmos[vds]
let vdss_mlp = @n.xdut.xip.xcore.xload.xmlp.nsg13_lv_pmos[vdss]
let vds_mln = @n.xdut.xip.xcore.xload.xmln.nsg13_lv_pmos[vds]
let vdss_mln = @n.xdut.xip.xcore.xload.xmln.nsg13_lv_pmos[vdss]
wrdata wave.txt vds_mp vdss_mp vds_mn vdss_mn vds_map vdss_map vds_mbp vdss_mbp vds_msp vdss_msp vds_man vdss_man vds_mbn vdss_mbn vds_msn vdss_msn vds_mlp vdss_mlp vds_mln vdss_mln
.endc

.end
