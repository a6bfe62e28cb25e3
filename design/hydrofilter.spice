* hydrofilter top level
.subckt hydrofilter vdd vss inp inn outp outn ien trim0 trim1 trim2 trim3
xbias vdd vss ien nbias pbias bias
xbq1 vdd vss inp inn mid_p mid_n nbias trim0 trim1 trim2 trim3 biquad1
xbq2 vdd vss mid_p mid_n pre_p pre_n nbias trim0 trim1 trim2 trim3 biquad2
xbuf vdd vss pre_p pre_n outp outn pbias buffer
.ends hydrofilter
