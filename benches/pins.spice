* ----------------------------------------------------------------------------
* pins.spice   PD and TRIM drivers for the benches
* ----------------------------------------------------------------------------
* Static CMOS levels from the bench's own supply node, each through 1 kohm,
* so a pin moves with that supply's edges. Code 32 is the untrimmed default.
.subckt cb_pins SUPPLY PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pd=0 code=32
Epd   PDIN  0  SUPPLY  0  {pd}
Et5   T5    0  SUPPLY  0  {floor(code / 32) - 2 * floor(code / 64)}
Et4   T4    0  SUPPLY  0  {floor(code / 16) - 2 * floor(code / 32)}
Et3   T3    0  SUPPLY  0  {floor(code / 8) - 2 * floor(code / 16)}
Et2   T2    0  SUPPLY  0  {floor(code / 4) - 2 * floor(code / 8)}
Et1   T1    0  SUPPLY  0  {floor(code / 2) - 2 * floor(code / 4)}
Et0   T0    0  SUPPLY  0  {code - 2 * floor(code / 2)}
Rpd   PDIN  PD     1k
Rt5   T5    TRIM5  1k
Rt4   T4    TRIM4  1k
Rt3   T3    TRIM3  1k
Rt2   T2    TRIM2  1k
Rt1   T1    TRIM1  1k
Rt0   T0    TRIM0  1k
.ends
