# Gain lost at the bottom codes at fast_hot

## Failure
Testbench gain at fast_hot (ff models, 3.6 V, 85 C), 2026-12-22: the gain at 20 Hz is 15.80 dB at code 0 (limit 19.7 dB), and codes 2 and 3 also read low, while codes 1 and 4 to 15 read 19.997 to 20.002 dB. Typical and slow_cold are within 0.04 dB of 20 dB at every code.

## What was seen
An operating point at code 0, fast_hot (rst_n held low, one ngspice thread): out 1.241 V, fb 1.446 V, inp 1.800 V, tail1 1.900 V, tail2 2.225 V, supply current 2.89 uA (4.50 uA at code 1). The feedback node sits 0.35 V below inp, so the loop is not in balance: the fbp/inp pair is fully steered. With RS(0) about 1.2 Mohm, fb that low needs about 0.3 uA drawn from fb beyond the divider. Codes 2 and 3 gave different gains with different operating-point methods (19.77 dB and 20.00 dB at code 2), so more than one operating point may exist there.

The node voltages along RS and RF show the current arriving at fb through RS (about 0.30 uA) and only about 0.014 uA leaving through the fixed part of RF. The same operating point with every rhigh of the feedback network replaced by a plain resistor gave fb 1.443 V, and with all feedback-network switches also removed fb 1.430 V, so the missing current is drawn at fb by the DDA side, not by the feedback network. At code 1 the same testbench balances (fb 1.80005 V against inp 1.80000 V).

## Cause
Not found yet. The DDA at code 0 and 85 C sits in a state with the inp/fbp pair fully steered; whether that is a second stable state of the loop at the lowest bias or a real input current of the quad at this bias is the next thing to check.

## Fix
None yet. The row gain_20hz_min stays in signoff/pending with this figure.
