{% extends "mixer.sp.j2" %}
{% block stimulus %}
* two rf tones at -25 dBm each, IF 15 and 25 MHz, IM3 at 5 and 35 MHz
{% endblock %}
