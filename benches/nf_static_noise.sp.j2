* .noise of {{ cell }} with the LO held
.option num_threads=1

VDD vdd 0 {vdd}
IBIAS vdd ibias {{ ibias }}
VLOP lop 0 dc 0
VLON lon 0 dc 0
{% for line in holds %}
{{ line }}
{% endfor %}

* the source's resistors are noisy at the circuit's temperature here
VIN rfp_tone 0 dc 0 ac 1
RSRCP rfp_tone rfp {{ source_ohm }}
RSRCN rfn 0 {{ source_ohm }}

CIFP ifp 0 {{ if_load }}
CIFN ifn 0 {{ if_load }}

XDUT {{ ports }} {{ cell }}

.control
noise v(ifp,ifn) VIN lin {{ points }} {{ low }} {{ high }}
setplot noise1
wrdata static_noise.txt onoise_spectrum
.endc
.end
