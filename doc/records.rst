Long records
============

These runs are too long for CI, so each is a make target whose result is recorded here with the run that made it, failures included. Their tables of every sample or point are written under build/records and are not committed. The model and its parameters are described in the datasheet (doc/datasheet.rst, section State-space model).

Model Monte Carlo
-----------------

``make mc`` runs the tester procedure over 200 mismatch samples of the state-space model at tt (3.3 V, 27 C, typical passives). The nominal parameters come from the block benches of the drawn OTA, the switch, the pad and the MIM units, with the extraction's wiring. The mismatch comes from 60 seeds of two block benches on the kit's mismatch models:

- five drawn OTAs on one winc_bias, each on its own Ig copy, as in the filter, giving Gm from each input and the rest current of each OTA,
- the three node arrays as drawn, unit by unit.

The bias moves the five OTAs of a part together, so the OTA figures are split into a part shared by the five OTAs of a sample and a part of each OTA's own, and the model draws the two apart (numpy seed 20261225).

Run: ``make mc`` on commit 71cc891, and again on commit 694e3fe, which printed the same figures and drew the same histograms, byte for byte. Block figures of that run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Sigma shared by the five OTAs
     - Sigma of each OTA's own
   * - Gm from inp
     - 0.446 %
     - 0.481 %
   * - Gm from inn
     - 0.442 %
     - 0.475 %
   * - Rest current
     - 18.2 nA
     - 37.4 nA

The node arrays vary by 0.032 % (N1), 0.039 % (N2) and 0.034 % (N3). Every one of the 200 samples tuned, and all 200 meet every limit below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Mean
     - Sigma
     - Least
     - Greatest
   * - Tuned VC
     -
     - 1.822 V
     - 7.8 mV
     - 1.798 V
     - 1.844 V
   * - Passband edge
     - 0.95 to 1.05 MHz
     - 1.010 MHz
     - 5.8 kHz
     - 0.994 MHz
     - 1.029 MHz
   * - Ripple
     - at most 1.3 dB
     - 1.029 dB
     - 0.015 dB
     - 1.000 dB
     - 1.068 dB
   * - DC gain
     - -6.0 +- 0.5 dB
     - -6.283 dB
     - 0.040 dB
     - -6.384 dB
     - -6.178 dB
   * - Output offset
     - +-75 mV, mean +- 3 sigma
     - 10.6 mV
     - 9.7 mV
     - -9.7 mV
     - 37.1 mV

The mean less and plus three sigma of the offset is -18.4 to +39.6 mV. The transistors give -31.2 to +44.8 mV over the 200 samples of ``make offset-200`` (section Offset over 200 samples on the transistors below), with a sigma of 12.7 mV, so the model's offset sigma is about 24 % lower than the transistors'. The model's offset comes only from the OTAs' rest currents and Gm drawn from the two block benches above; where the rest of the transistors' spread comes from has not been looked into. The first cut of this record drew each OTA on its own, from one OTA per bias, and its offset sigma came out at half the transistors' (5.8 mV), because a mismatch in the bias moves the five OTAs of a part together.

.. figure:: mc_histograms.png

   Edge, ripple, DC gain and offset of the 200 model samples, with the limits in red (``make mc`` on commit 71cc891).

THD against amplitude
---------------------

``make thd`` tunes the model by the tester procedure at tt, ss and ff, takes the OTA's large-signal transfer and its trans-capacitance tables again at the tuned VC, and runs a 200 kHz tone about VCM at 11 amplitudes from 10 mV to 0.8 V peak. The extracted core is tuned by the same procedure at tt and run at three amplitudes. THD is taken over four periods after two, up to the 20th harmonic.

Run: ``make thd`` on commit e974bd9, and again on commit 694e3fe, which printed the same THD at every point. Every point ran.

.. list-table:: THD at 200 kHz (dB)
   :header-rows: 1

   * - Peak
     - Model, tt
     - Model, ss
     - Model, ff
     - Extracted core, tt
   * - 10 mV
     - -83.3
     - -80.5
     - -84.6
     -
   * - 20 mV
     - -77.3
     - -74.5
     - -78.5
     -
   * - 50 mV
     - -69.3
     - -66.5
     - -70.5
     - -67.3
   * - 100 mV
     - -63.1
     - -60.4
     - -64.4
     -
   * - 200 mV
     - -56.5
     - -54.1
     - -57.9
     - -54.9
   * - 300 mV
     - -52.2
     - -49.9
     - -53.7
     -
   * - 400 mV
     - -48.8
     - -46.5
     - -50.4
     -
   * - 500 mV
     - -45.9
     - -42.8
     - -47.5
     -
   * - 600 mV
     - -43.3
     - -37.0
     - -45.0
     -
   * - 700 mV
     - -40.5
     - -31.0
     - -42.7
     -
   * - 800 mV
     - -37.0
     - -26.2
     - -40.6
     - -36.6

The specification's THD row is at 200 mV peak, where the model reads -54.1 to -57.9 dB against -40 dB. The model reads within 2 dB of the extracted core at each of the three amplitudes, and below it, because its second harmonic is about 2 dB low at 200 kHz (doc/failures.rst, section Even harmonics missing from the model's tones). THD passes -40 dB near 0.7 V peak at tt and near 0.55 V at ss, on its 3.0 V supply. Both lie beyond the VCM +- 0.3 V over which the OTA's saturation row is held.

.. figure:: thd.png

   THD against amplitude on the model at three corners and on the extracted core at tt (``make thd`` on commit e974bd9).

Offset over 200 samples on the transistors
------------------------------------------

``make offset-200`` runs the offset bench of signoff/winc.toml at tt over 200 mismatch samples of the kit's mismatch models, through ``signoff sim`` with its fixed seeds: each sample is tuned by the tester procedure on its own transistors, and its output offset, passband edge, ripple and DC gain are read as in CI, where the same bench runs 30 samples. benches/offset_record.py then reads every sample's printed figures and counts the samples that printed none as failed.

Run: ``make offset-200 JOBS=6`` on commit 694e3fe, 49 minutes on 8 cores shared with ``make mc`` and ``make thd`` for the first 20 of them. All 200 samples tuned and simulated, none failed, and all 200 meet every limit below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Mean
     - Sigma
     - Least
     - Greatest
   * - Tuned VC
     -
     - 1.818 V
     - 7.8 mV
     - 1.794 V
     - 1.842 V
   * - Passband edge
     - 0.95 to 1.05 MHz
     - 1.004 MHz
     - 7.3 kHz
     - 0.984 MHz
     - 1.023 MHz
   * - Ripple
     - at most 1.3 dB
     - 1.001 dB
     - 0.003 dB
     - 1.000 dB
     - 1.024 dB
   * - DC gain
     - -6.0 +- 0.5 dB
     - -6.271 dB
     - 0.043 dB
     - -6.377 dB
     - -6.158 dB
   * - Output offset
     - +-75 mV, mean +- 3 sigma
     - 6.8 mV
     - 12.7 mV
     - -25.0 mV
     - 38.0 mV

The mean less and plus three sigma of the offset is -31.2 to +44.8 mV, inside the specification's +-75 mV with 30 mV to spare at the upper end; signoff's output_offset row over these 200 samples reads 44.8 mV, met. The 30 samples of CI (.ci/run over 6fb4ade) gave -25.0 to +44.1 mV.

