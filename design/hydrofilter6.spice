* hydrofilter6 top level, sixth order: the high-Q section second, between the other two
.subckt hydrofilter6 vdd vss inp inn outp outn ien trim0 trim1 trim2 trim3
xbias vdd vss ien nbias pbias bias
xbq1 vdd vss inp inn mid_p mid_n nbias trim0 trim1 trim2 trim3 biquad6a
xbq2 vdd vss mid_p mid_n mid2_p mid2_n nbias trim0 trim1 trim2 trim3 biquad6b
xbq3 vdd vss mid2_p mid2_n pre_p pre_n nbias trim0 trim1 trim2 trim3 biquad6c
xbuf vdd vss pre_p pre_n outp outn pbias buffer

* wire loads, as estimated for the fourth order until the sections are drawn
cwmp mid_p vss 30f
cwmn mid_n vss 30f
cwqp mid2_p vss 30f
cwqn mid2_n vss 30f
cwpp pre_p vss 30f
cwpn pre_n vss 30f
cwnb nbias vss 60f
cwpb pbias vss 60f
.ends hydrofilter6
