# Feedback fit above the voice band

## Failure
The first fit of RS, RF and CF over 10 Hz to 10 kHz missed the network's transfer admittances by 2.5% at code 0 (typical corner), above the fit's 2% bound, so the model bench stopped.

## Cause
The RS string of code 0 (1.2 Mohm of rhigh) is a distributed RC line on its substrate capacitance. Its transfer admittance lags by 1.4 deg at 10 kHz, a phase that no resistor of the model can give. RF is shunted by CF, so its own lag is hidden.

## Fix
Every code's network is fitted from 10 Hz to 4 kHz, the voice band, where the lag stays under 0.6 deg. The worst misfit is then 1.0% at typical and 1.4% at slow_cold, and the effect on the 1 kHz gain at code 15 is under 0.01 dB.
