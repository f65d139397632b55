* ============================================================================
* band.inc    sub-band code from the input frequency
* ============================================================================

.param band_code = {(freq >= 3.36e9) ? 0 : ((freq >= 2.83e9) ? 1 : ((freq >= 2.38e9) ? 2 : 3))}
Vband0   band0    0  {(band_code == 1 || band_code == 3) ? vdd : 0}
Vband1   band1    0  {(band_code >= 2) ? vdd : 0}
