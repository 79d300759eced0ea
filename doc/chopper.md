# Chopper amplifier: rules carried ahead of the design

The chopper instrumentation amplifier is not started. Two cases from the second review of the plan hold for the plan as written, and the design must answer both. Their open items are in `signoff/pending`.

## DC feedback around the OTA

In the plan the virtual grounds are tied to a fixed bias through switched-capacitor resistors and the feedback capacitors pass no DC. Nothing then sets the OTA's differential DC output. A gain of 100 within 1 % needs an open-loop gain near 10,000, so 3 mV of input offset asks for 30 V and the OTA sits at a rail. The output chopper turns that into a square wave whose mean is near zero, so the averaged offset can look fine while the bridge signal is lost.

The amplifier must close a DC loop around the OTA. One way is to place the output chopper between the first stage and an integrating second stage, and to feed outp and outn back through a further chopper ahead of the feedback capacitors. The amp bench must run mismatch samples with several millivolts of input offset and show the first-stage outputs away from the rails.

## Bias set-up after power-up

The tag powers up on every read. With 5 GOhm and 5 pF the bias time constant is 25 ms, or 500 chopper periods. A virtual ground that starts 200 mV away from its bias needs about 75 ms to come within 10 mV, and on a 1.08 V rail the OTA may have no headroom until then. A bench that starts from a solved operating point with the supply already on hides this.

The amplifier needs a start-up input that ties the virtual grounds to their bias through switches for the first clock periods. A power-up bench ramps vdd from 0 V with every capacitor empty and reports the time to a settled output.
