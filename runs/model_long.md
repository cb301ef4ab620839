# The model's long records

DNL and INL (LSB, by code density on a ramp of 256 samples a code, noise on, end-point
INL) and SNDR (4096-point coherent sine at -0.5 dBFS, 100 kS/s) from the behavioural
model (tapir/model.py), over 30 mismatch seeds at each corner, with the parameters of
block runs made at that corner and the drawn DAC core's extraction. Model figures.
Written by benches/model_long.sh; one section a run, oldest first.

## 2026-12-22 17:27 UTC, commit ded7841

| corner | DNL worst | DNL median | INL worst | INL median | SNDR lowest (dB) |
|---|---|---|---|---|---|
| tt | 0.64937 | 0.2888 | 0.42365 | 0.31052 | 59.796 |
| ss_cold | 0.58961 | 0.22713 | 0.38939 | 0.26975 | 60.002 |
| ff_hot | 0.73703 | 0.34855 | 0.49636 | 0.37039 | 59.362 |
