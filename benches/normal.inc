* NORMAL MODE INPUTS
* The sequencer is in reset in normal mode, so its outputs sit low behind the cells' output resistance.
Vlow low 0 0
Rcode0 low code0 200
Rcode1 low code1 200
Rcode2 low code2 200
Rdac_on low dac_on 200
Rhold low hold 200
Ritest itest vss 1meg

