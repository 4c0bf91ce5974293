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


Benches made cheaper for CI: figures before and after
-----------------------------------------------------

The system, tuned, offset and model benches were made cheaper so that .ci/run fits a machine with two cores (doc/failures.rst, section CI over its time-out in the whole-circuit bench). Each table sets a bench's figures at tt and at the corner where the change matters most, before (``signoff sim`` of the bench on a copy of commit fe61b61, with the system bench's time-out raised to 90 minutes so that it could finish) and after (``signoff sim`` of the bench on the working tree that became the commit of this change). Every run was made on this project's 8-core machine, outside CI.

Tuned bench
~~~~~~~~~~~

The Gm search reads 8 of the 22 grid points at tt and at ss_hot instead of all of them, its sweeps step at up to 50 ns instead of 20 ns, and the ramps at up to 100 ns with no 2 ns print step.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt before
     - tt after
     - ss_hot before
     - ss_hot after
   * - Tuned VC (V)
     - 1.81805
     - 1.8184
     - 2.4885
     - 2.4892
   * - C1 (pF)
     - 2.00683
     - 2.0067
     - 2.1869
     - 2.187
   * - Pad and channel, C(11) (pF)
     - 20.2876
     - 20.288
     - 20.317
     - 20.317
   * - Highest Gm of the grid over the target
     - 1.79378
     - 1.7942
     - 1.1166
     - 1.1162
   * - Passband edge (MHz)
     - 1.0049
     - 1.0052
     - 1.0188
     - 1.0191
   * - Edge at 0.05 / 0.15 pF (MHz)
     - 1.01039 / 0.99958
     - 1.0107 / 0.9999
     - 1.024 / 1.0137
     - 1.0243 / 1.014
   * - Ripple (dB)
     - 1.00
     - 1.00
     - 1.0124
     - 1.0125
   * - DC gain (dB)
     - -6.27318
     - -6.2731
     - -6.3215
     - -6.3215
   * - Supply rejection (dB)
     - 36.1862
     - 36.185
     - 34.889
     - 34.885
   * - THD (dB)
     - -54.8472
     - -54.853
     - -58.826
     - -58.844
   * - Output noise (uVrms)
     - 503.949
     - 503.8
     - 484.27
     - 484.14
   * - Settling (us)
     - 2.41712
     - 2.4164
     - 2.3939
     - 2.3932

The tuned VC moves by +0.02 % at tt and +0.03 % at ss_hot, and the edge by +0.03 % at both, against 0.1 % of edge. Most of it is the 50 ns step of the Gm sweep, which reads Gm about 0.02 % lower near the target than the 20 ns step (scratch runs at tt of the same tester code with both steps); the rest is the 100 ns step of the ramps, which moves C1 by -0.009 % at tt and +0.005 % at ss_hot.

Offset bench
~~~~~~~~~~~~

Each sample starts its Gm search from the typical part's 1.82 V, reads the two grid points around it (1.8 and 1.9 V in all 30 samples), and then runs one deck for its offset and passband, where it ran the whole characterisation before. The 30 samples are the same mismatch draws before and after.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, 30 samples at tt
     - Before
     - After
   * - Output offset, mean - 3 sigma to mean + 3 sigma (mV)
     - -25.001 to +44.072
     - -24.981 to +44.069
   * - Worst change of one sample's offset (mV)
     -
     - 0.020 (sample 14)
   * - Tuned VC of the samples (V)
     - 1.80337 to 1.83431
     - 1.80385 to 1.83461
   * - Passband edge of the samples (MHz)
     - 0.98955 to 1.02249
     - 0.99003 to 1.02292
   * - Worst change of one sample's edge
     -
     - +0.056 % (sample 4)
   * - Ripple of the samples (dB)
     - 1.000 to 1.0118
     - 1.000 to 1.0118
   * - DC gain of the samples (dB)
     - -6.35347 to -6.21566
     - -6.35336 to -6.21562

Model bench
~~~~~~~~~~~

The model bench tunes the extracted core with the tester procedure started from the model's VC, and measures its passband from the tuning's operating point. The model's own figures do not change.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt before
     - tt after
     - ss_hot before
     - ss_hot after
   * - Core's tuned VC (V)
     - 1.818
     - 1.8184
     - 2.4885
     - 2.4892
   * - Core's edge (MHz)
     - 1.0049
     - 1.0053
     - 1.0188
     - 1.0191
   * - Model's edge (MHz)
     - 1.0094
     - 1.0094
     - 1.0196
     - 1.0196
   * - Model against core, edge (``model_agreement``, %)
     - 0.447
     - 0.410
     - 0.079
     - 0.051
   * - Edge drift of the model tuned at 27 C (``model_temperature_drift``, %)
     - 19.375
     - 19.375
     - 21.674
     - 21.674

System bench
~~~~~~~~~~~~

Before, one ngspice run took the power-up, the tones and the mode sequence with CLK running at 4 MHz throughout and a 10 ns step; after, three runs take them with CLK in bursts (benches/system.py). ff_cold is the corner where the tones differ most. The tones before are given twice: as the bench printed them, and as read from the same record over whole periods (doc/failures.rst, section Tone amplitude read with the DC level leaking in). The mode sequence after is the first attempt at both corners.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt before
     - tt after
     - ff_cold before
     - ff_cold after
   * - gm_h, cap_h, cut_h during power-up, highest share of VDD
     - 1.49e-5, 1.49e-5, 4.10e-4
     - 1.50e-5, 1.49e-5, 4.10e-4
     - 1.22e-5, 1.21e-5, 3.45e-4
     - 1.22e-5, 1.22e-5, 3.45e-4
   * - S1 gate during power-up, lowest share of VDD
     - 0.99997
     - 0.99997
     - 0.99997
     - 0.99997
   * - VOUT - VCM at rest after power-up (mV)
     - 7.9492
     - 7.9492
     - 6.0582
     - 6.0582
   * - Gain at 100 kHz (dB), as printed / over whole periods
     - -6.6302 / -6.3571
     - -6.3573
     - -6.414 / -6.2498
     - -6.2500
   * - 4 MHz below 100 kHz (dB), as printed / over whole periods
     - 36.637 / 39.884
     - 39.941
     - 30.228 / 31.727
     - 31.797
   * - Gm monitor at the nominal VC (uA/V)
     - 6.2482
     - 6.2482
     - 8.2713
     - 8.2713
   * - Gm monitor at VC = 1.0 V (uA/V)
     - 1.8207
     - 1.8243
     - 2.2226
     - 2.2219
   * - C(10) / C(11) (pF)
     - 22.296 / 20.288
     - 22.296 / 20.288
     - 22.099 / 20.270
     - 22.099 / 20.270
   * - C1 = C(10) - C(11) (pF)
     - 2.0078
     - 2.0078
     - 1.8285
     - 1.8284
   * - VOUT after the return to normal, from before (mV)
     - -5.0e-6
     - -2.2e-5
     - 5.3e-6
     - 9.0e-7
   * - Failed checks, power-up / mode sequence
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0

Over whole periods the tones agree within 0.06 dB before and after. The rest of the difference is the 4 MHz clock, which ran during the tones before and is held still during them after, so its feedthrough no longer adds to the 4 MHz tone. The Gm monitor at VC = 1.0 V moves by +0.2 % at tt, where it reads 29 % of the nominal Gm against a check that it lies between -5 % of 6.2 uA/V and the nominal reading.
