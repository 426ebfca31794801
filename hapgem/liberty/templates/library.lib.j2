/* {{ name }}: written by Hapgem from its own ngspice runs of {{ kit.library }} ({{ kit.name }}).
 * Operating condition {{ corner.name }}: process section {{ corner.section }}, {{ corner.voltage }} V, {{ corner.temperature }} C.
 * Conventions (thresholds, units, index grids, limits) follow the kit's shipped Liberty {{ shipped_name }};
 * every value table comes from our simulations.
 * {{ grid_note }}
 * Energy (internal_power), as the kit's own tables book it ({{ kit.name }}'s TOML [energy], reading "{{ energy_reading }}"):
 * {{ energy_text }},
 * from the start of the input ramp to the start of the next ramp, less settled leakage x window (the supply current
 * at the window's end less what the outputs' loads still draw; the load charge still to move added), less C*V^2/2
 * on every output edge; divided among the outputs that switch together. A window runs {{ '%g' % settle.after_ns }} ns after its input ramp
 * (a sequential cell's input edge that moves no output: {{ '%g' % settle.hidden_ns }} ns or four of its ramps, the longer) and is checked
 * settled: its energy read again at {{ '%g' % (100 * settle.check) }}% of its settling (with the load charge its outputs still had to move)
 * agrees within {{ '%g' % (100 * settle.share) }}% (or {{ '%g' % settle.floor_fj }} fJ), else the cell is measured again with every window twice as long (at
 * most {{ settle.doublings }} times; the cell then says so).
 * Hidden power (internal_power on input pins): the same reading of an input edge that moves no output.
 * A sequential cell's clocked output arc (clock -> Q, enable -> Q, CLK -> GCLK) books the clock's edge as the
 * kit's tables do ({{ kit.name }}'s TOML [energy.clocked]: {% for kind, way in clocked_energy.items() %}{{ kind }} {{ way }}{{ ", " if not loop.last }}{% endfor %}):
{% for way, text in clocked_text.items() %}
 * {{ way }}: {{ text }};
{% endfor %}
 * the clock pin's edges that move no output are one group without `when` (de-embedded), or a group per state of
 * the data pins and the first output (whole), `when`s that sum to one. A data, scan or enable pin's toggle is
 * measured with the latch that captures it open (the capture rides on the toggle, not on the clock edge that
 * opens the latch later), one group per state of the other data pins (`when`s that sum to one; none: no
 * `when`), the mean over the state; clear and preset pins one group without `when`. A clear or preset arc (timing
 * and internal_power) is measured in one state, the plainest in which the pin moves the output (other inputs low
 * where they can be); its internal_power group's `when` names that state, its timing group has none.
 * A gate's output has one internal_power group per related pin, without `when`: the mean over the pin's
 * sensitising side states (each state's own energies are in the measurement table). OpenSTA's report_power
 * gives every group of a related pin the pin's whole weight where the output's function holds the pin (its
 * Boolean difference; `when` is not read), so a group per side state, or one without `when` beside them, would
 * count that pin more than once (measured against ngspice with random inputs, hapgem power-playback:
 * sky130 o21ai_2 -5.84% with a group per side state, -1.03% with the mean).
 * leakage_power (per `when`): the power every source delivers into the cell in the held state (powered
 * pg_pins, and inputs held high: their gate current), gmin {{ '%g' % gmin }} S; cell_leakage_power: their mean.
 * Pin capacitance, the same for every cell: the settled input charge (through the input source from the start of
 * its ramp to the start of the next) over the supply, rise_capacitance from a rising input and fall_capacitance
 * from a falling one, at the middle slew of the cell's written grid and the smallest load, in the pin's first
 * measured arc (its first hidden-power toggle where it moves no output); capacitance is their mean.
{% for line in notes %}
 * {{ line }}
{% endfor %}
 */
library ("{{ name }}") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "{{ conv.time_unit }}";
  voltage_unit : "{{ conv.voltage_unit }}";
  current_unit : "{{ conv.current_unit }}";
  leakage_power_unit : "{{ conv.leakage_power_unit }}";
  pulling_resistance_unit : "{{ conv.pulling_resistance_unit }}";
  capacitive_load_unit ({{ conv.capacitive_load_unit[0] | num }}, {{ conv.capacitive_load_unit[1] }});
  input_threshold_pct_rise : {{ conv.input_threshold_pct_rise | num }};
  input_threshold_pct_fall : {{ conv.input_threshold_pct_fall | num }};
  output_threshold_pct_rise : {{ conv.output_threshold_pct_rise | num }};
  output_threshold_pct_fall : {{ conv.output_threshold_pct_fall | num }};
  slew_lower_threshold_pct_rise : {{ conv.slew_lower_threshold_pct_rise | num }};
  slew_lower_threshold_pct_fall : {{ conv.slew_lower_threshold_pct_fall | num }};
  slew_upper_threshold_pct_rise : {{ conv.slew_upper_threshold_pct_rise | num }};
  slew_upper_threshold_pct_fall : {{ conv.slew_upper_threshold_pct_fall | num }};
  slew_derate_from_library : {{ conv.slew_derate_from_library | num }};
  nom_process : 1;
  nom_voltage : {{ corner.voltage | num }};
  nom_temperature : {{ corner.temperature | num }};
{% for name, value in limits %}
  {{ name }} : {{ value | num }};
{% endfor %}
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  operating_conditions ("{{ opc }}") {
    process : 1;
    voltage : {{ corner.voltage | num }};
    temperature : {{ corner.temperature | num }};
  }
  default_operating_conditions : "{{ opc }}";
{% for pin, volts in voltage_map %}
  voltage_map ("{{ pin }}", {{ volts | num }});
{% endfor %}
{% for t in templates %}
  {{ t.group }} ("{{ t.name }}") {
{% for var in t.variables %}
    variable_{{ loop.index }} : {{ var }};
{% endfor %}
{% for idx in t.indices %}
    index_{{ loop.index }} ("{{ idx | join(', ') }}");
{% endfor %}
  }
{% endfor %}
{{ cells }}
}
