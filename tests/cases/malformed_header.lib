library (broken_header) {
  time_unit : "1ns";
  voltage_unit : "1V"
  cell (x) {
