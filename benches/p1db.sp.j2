{% extends "mixer.sp.j2" %}
{% block stimulus %}
* one rf tone at IF 20 MHz, its peak rf_peak set by the sweep for each step
{% endblock %}
