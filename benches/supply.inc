* SUPPLY
* Source resistance of the supply network, and the decoupling that the package and pads give.
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Cdecouple vdd 0 100p
