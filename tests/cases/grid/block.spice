* =============================================================================
* block.spice  a one-resistor block for the tiny decks
* =============================================================================
.subckt block A B
R1      A      B      1k
.ends block
