# Integrator capacitance against the trim code, in units of the nominal 3.125 pF, as measured on
# integrator 1's node with its loads at tt and 27 C (2.507 pF at code 0 and 43.3 fF a code). Only
# ratios are used. The loads do not follow the capacitor corner, which moves a ratio by up to 0.9 %
# between codes 0 and 31.
NOMINAL_CODE = 14
FIXED = 0.8021
STEP = 0.013854


def capacitance(code):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} out of range")
    return FIXED + STEP * code
