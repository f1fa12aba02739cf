* VIN through 1 Ohm and 0.5 nH
VSUP vin_source 0 {vdd}
RSUP vin_source vin_series 1
LSUP vin_series vin 0.5n
