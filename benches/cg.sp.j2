{% extends "mixer.sp.j2" %}
{% block stimulus %}
* two rf tones at -30 dBm each, read at IF 30 and 20 MHz
{% endblock %}
