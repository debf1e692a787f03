{#- ========================================================================================
    filter.sp.j2: the biquad's bench set-up and its BP measurement
    ======================================================================================== -#}
{%- macro dut(ripple=none, bias="bias_source") %}
VDD  VDD  0    dc {vdd}{% if ripple %} ac {{ ripple }}{% endif %}
VSS  VSS  0    0
VCM  VCM  0    {{ vcm }}
* I(IOUT) counted into the pin: i(vout) flows from VCM into IOUT
VOUT VCM  IOUT 0
XB   IB1 IB2 IB3 IB4 VDD VSS {{ bias }}
XDUT IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS biquad
.include $ROOT/benches/bias_source.sp

{%- if newton_first %}
* Newton from the start, then ngspice's own ladder
.options rshunt={{ rshunt }}
{%- else %}
* Gmin stepping from the start at once. On the extracted biquad Newton from the start fails
* at 27 C and over, and at a rare bias the methods after its failed run can all fail, while
* gmin stepping from the start converges.
.options rshunt={{ rshunt }} noopiter
{%- endif %}
.nodeset {{ nodeset }}
{%- endmacro %}

{#- The -3 dB crossings about the peak, each interpolated by meas; f0 in MHz and Q -#}
{%- macro bandpass() %}
let m = mag(i(vout))
meas ac peak max m
let edge = peak / sqrt(2)
meas ac fl when m=edge rise=1
meas ac fu when m=edge fall=1
let f0_mhz = sqrt(fl * fu) / 1e6
let q = sqrt(fl * fu) / (fu - fl)
{%- endmacro %}

{#- The peak |I(IOUT)| over the supply sweep, 10 kHz to 10 MHz, as meas `name` -#}
{%- macro supply_peak(name) %}
ac dec {{ points }} 10k 10meg
let m = mag(i(vout))
meas ac {{ name }} max m
{%- endmacro %}
