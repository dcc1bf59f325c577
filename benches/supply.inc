* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
