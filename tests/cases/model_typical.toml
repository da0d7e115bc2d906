# model parameters for the tests, typed in near the first circuit's figures at tt; the OTA table
# follows an incremental gain of 78 dB at zero output and 66 dB at the swing
vref = 1.06
cap_matching = 0.01
summing_capacitance = 248e-15
swing = 1.06
time_constant = 6e-9
slew_rate = 110e6
comparator_sigma = 0.013
ota_offset = 0.002
ota_noise = 150e-6
temperature = 27.0
ota_transfer = [
  [-1.0600, -2.660502e-04],
  [-0.7950, -1.560269e-04],
  [-0.5300, -8.329856e-05],
  [-0.2650, -3.543346e-05],
  [0.0000, 0.0],
  [0.2650, 3.543346e-05],
  [0.5300, 8.329856e-05],
  [0.7950, 1.560269e-04],
  [1.0600, 2.660502e-04],
]
