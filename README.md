# hemlock-tick

hemlock-tick is an always-on 1 kHz RC wake-up timer for microcontrollers on the IHP SG13G2 process. It is a relaxation oscillator whose charging current comes from an auto-zeroed resistance amplifier, so its frequency is set by one rppd resistor, two MIM capacitors and two capacitor ratios, with no trim. Every device is an sg13_hv transistor, resistor or capacitor of the kit on one supply (VDD, 1.6 to 2.0 V).

Results are filled in from the signoff run of this landing.

## Use

The project needs ngspice, Python 3, make, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` tool. Only SIGNOFF PASS is signed off.

    make run     # the whole timer at typical: frequency and power
    make test    # the tests of the project's own measurement code
