* RANGE INPUT
* Static, like the other mode inputs, from the chip's configuration through the cells' output resistance.
.param range=0
Vrange range_drive 0 {range * vdd}
Rrange range_drive range 200
