{% extends "base.sp.j2" %}
{% import "macros.j2" as m with context %}
{% block control %}
* one mismatch sample; the FG is held, so only the devices decide the ratio
{{ m.source_mode() }}
{{ m.hold() }}
dc vq 1.5 3.0 0.002
let ratio = -999
meas dc ratio find i(voutp) when i(vprogd)=10n
if ratio < -900
  echo "FAIL ratio_p: the programmer never reaches 10 nA"
  quit 1
end
let ratio = ratio/10n
echo "RESULT ratio_p $&ratio"

{{ m.sink_mode() }}
dc vq 0.2 1.4 0.002
let ratio = -999
meas dc ratio find i(vprogd) when i(voutn)=-10n
if ratio < -900
  echo "FAIL ratio_n: the nFET agent never reaches 10 nA"
  quit 1
end
let ratio = 10n/ratio
echo "RESULT ratio_n $&ratio"
{% endblock %}
