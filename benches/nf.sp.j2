* {{ title }}
.option num_threads=1

* the tolerances of the other benches, stated here so that no start-up file moves them
.option reltol=1e-3 vntol=1e-8

* supply from the corner, IBIAS sunk from it
VDD vdd 0 {vdd}
IBIAS vdd ibias {{ ibias }}

VLOP lop 0 {{ lop }}
VLON lon 0 {{ lon }}
{% for line in holds %}
{{ line }}
{% endfor %}

* The noise is played from a file of samples drawn with a fixed seed. trnoise sources would
* put a breakpoint at each of their samples, which took 4.4 times the time points.
{% for samples in sample_files %}
ANOISE{{ loop.index0 }} %vd([{% for name in samples.nodes %}{{ name }} 0{{ ' ' if not loop.last else '' }}{% endfor %}]) samples{{ loop.index0 }}
.model samples{{ loop.index0 }} filesource (file="{{ samples.file }}" amploffset=[{% for name in samples.nodes %}0{{ ' ' if not loop.last else '' }}{% endfor %}] amplscale=[{% for name in samples.nodes %}1{{ ' ' if not loop.last else '' }}{% endfor %}] timeoffset=0 timescale=1 timerelative=false amplstep=false)
{% endfor %}

* 100 ohm differential source with its noise, and the gain tone
VTRFP rfp_tone rfp_noise dc 0 sin(0 {{ tone_half }} {{ tone_hz }})
RSRCP rfp_tone rfp {{ source_ohm }}
VTRFN rfn_tone rfn_noise dc 0 sin(0 -{{ tone_half }} {{ tone_hz }})
RSRCN rfn_tone rfn {{ source_ohm }}

* filter input on each if pin
CIFP ifp 0 {{ if_load }}
CIFN ifn 0 {{ if_load }}

XDUT {{ ports }} {{ cell }}

* the elements' noise currents
{% for line in noise_sources %}
{{ line }}
{% endfor %}

.save v(ifp) v(ifn)
.tran {{ step }} {{ stop }} 0 {{ step }}

.control
set filetype=binary
run
write nf.raw v(ifp) v(ifn)
.endc
.end
