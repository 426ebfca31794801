/* Deliberately malformed (an attribute without a value, and an unclosed group):
   the tools must fail on it and Hapgem must say so. */
library (hg_broken) {
  cell (x) { pin (A) { direction : input; capacitance : ; }
}
