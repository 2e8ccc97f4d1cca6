# TIA unity-gain frequency 20 MHz instead of 25 MHz

The output NMOS gate-drain capacitance adds to the 2 pF Miller capacitor. It was cut to
1.6 pF, which gives 24.8 MHz at tt.
