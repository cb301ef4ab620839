# Review table

The nine findings of the plan's design review (R1 to R9), each with the test or run
that shows it closed, or why it stays open and which work closes it. Figures are from
the schematic netlists in spice/ (junction areas, estimated wire loads); none is from
an extracted layout or the model yet.

| finding | state | shown by |
|---|---|---|
| R1 transmission gates off near the reference at 1.62 V | closed for the multiplexer; DAC switches: see below | ROW_R1 |
| R2 buffer's first stage without headroom at 1.62 V | closed | ROW_R2 |
| R3 reset trip at k·VTH out of 1.2 to 1.55 V | closed at the CI corners; skewed corners open | ROW_R3 |
| R4 fixed-level bridges corrupt power-up | closed at tt; every corner in CI | ROW_R4 |
| R5 conversions below 1.62 V on the 30 ms ramp | open | ROW_R5 |
| R6 offset and noise budgets | offset closed; noise open | ROW_R6 |
| R7 CI time | closed | ROW_R7 |
| R8 model agreement needs what the transistors carry | open | ROW_R8 |
| R9 stretch budgets close only at typical | partly shown | ROW_R9 |
