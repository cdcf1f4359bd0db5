Attempts on trim_step
=====================

The trim_step row asks for no step above 2 mV between adjacent trim codes at the quantizer input,
at every corner and temperature, while trim_range asks for a reach of 30 mV on each side. Five bits
give 15.5 steps each way, so both hold only if every step lies between 1.935 mV and 2.0 mV. The
step of a capacitive StrongARM trim follows I_D/g_m of the input pair, which grows from ss -40 C to
ff 85 C.

Attempt 1
---------

Design: cmp_unit with its binary MOS-capacitor bank behind a 58 fF series capacitor on each
integration node, 40 fF on each node, sized for a 30 mV reach at ss -40 C.

Run: `signoff sim signoff/gemsig.toml trim --corner C --at temp=T` for C in tt, ss, ff and T in
-40, 27, 85 (nine runs).

Result: reach 30.50 mV at ss -40 C (met everywhere, 49.74 mV at ff 85 C), largest step 2.12 mV at
ss -40 C and 3.44 mV at ff 85 C (unmet at every corner). The spread of the step from ss -40 C to ff
85 C is a factor of 1.62, against the 1.034 that both rows together allow.
