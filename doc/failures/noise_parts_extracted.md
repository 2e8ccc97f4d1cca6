# The noise shares did not know the extracted core's devices

With the drawn core extracted, the noise bench's post script stopped on
`n.xcore.x0.nsg13_lv_pmos belongs to no block`. The extracted core is flat, so its devices
are named x0, x1 and so on, not by the schematic's xnici and xmix paths.

Fix: meas/figures.py reads every device under xcore that matches no schematic path as the
group core (the NIC and mixer together). noise at tt on the extracted core then gave an
estimated noise figure of 20.18 dB, against 20.2 dB on the schematic.
