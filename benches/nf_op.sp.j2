* operating point of {{ cell }} for the noise of its elements
.option num_threads=1

VDD vdd 0 {vdd}
IBIAS vdd ibias {{ ibias }}
VLOP lop 0 dc 0
VLON lon 0 dc 0
{% for line in holds %}
{{ line }}
{% endfor %}
RSRCP rfp 0 {{ source_ohm }}
RSRCN rfn 0 {{ source_ohm }}
CIFP ifp 0 {{ if_load }}
CIFN ifn 0 {{ if_load }}

XDUT {{ ports }} {{ cell }}

.control
op
print {{ probes }}
.endc
.end
