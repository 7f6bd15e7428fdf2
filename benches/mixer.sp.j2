* {{ title }}
.option num_threads=1

* The tolerances are stated here, so that no start-up file moves them. At reltol 1e-4
* numerical noise reached the IM3 products. The RF pins sit at 0 V, where vntol alone bounds
* a node's error, so it is 10 nV and not ngspice's 1 uV, which moved IIP3 by 0.13 dB at tt.
.option reltol=1e-3 vntol=1e-8

* supply from the corner, IBIAS sunk from it
VDD vdd 0 {vdd}
IBIAS vdd ibias {{ ibias }}

* lo at 5 dBm, half of its peak on each pin in antiphase
VLOP lop 0 dc 0 sin(0 {{ lo_half }} {{ lo_hz }})
VLON lon 0 dc 0 sin(0 -{{ lo_half }} {{ lo_hz }})

{% block stimulus %}
{% endblock %}
{% for line in rf_sources %}
{{ line }}
{% endfor %}

* filter input on each if pin
CIFP ifp 0 {{ if_load }}
CIFN ifn 0 {{ if_load }}

XDUT {{ nodes }} {{ cell }}

.save {{ saves }}
.tran {{ max_step }} {{ stop }} 0 {{ max_step }}

.control
set filetype=binary
run
write {{ raw }} {{ saves }}
.endc
.end
