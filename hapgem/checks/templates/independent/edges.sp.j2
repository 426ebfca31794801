* {{ title }}
* Hapgem's independent check ({{ template }}), written apart from the engine's decks: one instance of
* the cell in one state at one input slew and load. Every input is a linear PWL ramp from 0 to 100%
* of the supply; the preconditioning vectors come first, then the measured edges, each followed by a
* window long enough for the supply current to settle (checked in Python, which integrates the
* currents this deck writes out whole). Delays and transitions are plain meas lines. The transient
* runs in the control block: in batch mode a .tran line's vectors are not kept for wrdata. The
* trapezoidal rule leaves currents alternating from step to step (sky130 dfxtp_1, D falling with the
* latch open: +-0.09 uW at the window's end): the settled current is a mean over the window's end.
* kit {{ kit }}, operating condition {{ corner }}
{{ model_line }}
.option temp={{ temperature }}
{{ subckt_text }}

* One source per pg_pin and per input, so each current can be read on its own.
{% for pin, volts in supplies %}
VPG_{{ pin }} {{ pin }} 0 {{ volts }}
{% endfor %}
{% for pin, pwl in inputs %}
VIN_{{ pin }} {{ pin }} 0 pwl(
{{ pwl }}
+ )
{% endfor %}
{% for out, cap in loads %}
CLOAD_{{ out }} {{ out }} 0 {{ cap }}
{% endfor %}
XDUT {{ pins | join(' ') }} {{ cell }}

.control
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
{% for m in meas %}
meas tran {{ m }}
{% endfor %}
set wr_singlescale
set wr_vecnames
wrdata {{ data }} {{ vectors | join(' ') }}
.endc
.end
