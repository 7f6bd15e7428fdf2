* step cost of {{ cell }} at {{ corner }}
{% for line in model_lines %}
{{ line }}
{% endfor %}
.include "{{ netlist }}"
.temp {{ temp }}
.option num_threads=1

* supply and bias
VDD vdd 0 {{ vdd }}
{% if "ibias" in nodes %}
IBIAS vdd ibias {{ ibias }}
{% endif %}

* lo at 5 dBm, differential about its common mode
VLOP lop 0 SIN({{ lo_cm }} {{ lo_half }} {{ lo_hz }})
VLON lon 0 SIN({{ lo_cm }} {{ -lo_half }} {{ lo_hz }})

* one rf tone at -30 dBm
VRFP rfp 0 SIN({{ rf_cm }} {{ rf_half }} {{ rf_hz }})
VRFN rfn 0 SIN({{ rf_cm }} {{ -rf_half }} {{ rf_hz }})

* filter input on each if pin
CIFP ifp 0 0.5p
CIFN ifn 0 0.5p

X1 {{ nodes | join(" ") }} {{ cell }}

.save v(ifp) v(ifn)
.tran {{ print_step }} {{ stop }} 0 {{ max_step }}

.control
run
let points = length(time)
let reached = time[points - 1]
echo step_cost points $&points reached $&reached
rusage all
.endc
.end
