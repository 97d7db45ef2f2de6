Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand at the worst corner. A second set of cases came later from a reading of the plan and the specification. Each case below has the fix that was built and the test or run that covers it. Where that run does not exist yet, the table says so, and the item stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The mirror's reference collector sits at two Vbe whatever the supply, 1.58 V at ff_cold and 1.63 V at ss_cold, above the 1.5 V Vce limit.
     - high
     - A diode-connected npn13G2 between the IREF node and the reference collector takes one Vbe off at every current. The rppd of the plan was tried first and failed during start-up (see the design failures).
     - ``dc.vce_max_v`` over every HBT, rows vce and vce_mismatch, at every corner.
   * - R2
     - With the stack off, X has no defined voltage. With VB2 up, X rises towards the supply; with VB2 down, X floats near ground and Q2 sees the whole supply.
     - high
     - VB2 is turned off with EN and held at X by a weak clamp, an always-on rppd divider holds X near VCC/2, and every bypass at X is split between GND and VCC. Q2's base bypass returns to ground and is balanced by an equal capacitor from VB2 to VCC.
     - The dc bench sequence (VCC ramp with EN low, EN before IREF, disabled), row vce.
   * - R3
     - A mirror ratio of 45 cannot come from emitter area. An IREF times R offset makes the stack current fall with temperature and its mismatch about 12 % sigma.
     - high
     - The ratio is set by emitter resistors: RE1 below Le with its RF bypass CE1, and a matching rppd in the reference emitter.
     - ``dc.istack_ma`` at every corner and under mismatch, rows gain_mismatch and vce_mismatch.
   * - R4
     - High-gain spread plus step spread exceeds the 4 dB window of the low-gain row.
     - high
     - High gain is held to 16 to 18 dB and the step to 11 +/- 0.5 dB at every corner.
     - Rows gain_hg and gain_lg at every corner. The crossings outside CI are not run yet.
   * - R5
     - At ff_cold the input compression point is -22.9 dBm before Q1's own compression.
     - medium
     - Constant stack current and high gain held to 18 dB or less.
     - Rows ip1db_hg and ip1db_lg come with the model, which is not built yet (pending).
   * - R6
     - The helper HBT's current follows its current gain, so its collector drop cannot suit both ff_hot and ss_hot, and start-up is slow at ss_hot.
     - medium
     - A 100 uA rppd bleed on the large helper's emitter and a collector rppd sized for that current. A second, small helper drives the reference's base.
     - Rows startup (``dc.t_on_ns``) and vce at every corner.
   * - R7
     - t_on measured against the disabled end state is the whole enabled interval.
     - medium
     - The reference is the mean over a fixed window before LOWGAIN first toggles, and a current that never settles fails.
     - Tests in ``tests/test_measure_dc.py``: a known settling time, and a current that never settles.
   * - R8
     - Grounding X at 1 GHz would take about 300 pF.
     - medium
     - CX is a few pF for 24 GHz; a second bypass with an rppd in series damps the low-frequency loop, and RE1 with CE1 degenerates Q1.
     - Rows mu_hg and mu_lg from 1 GHz at every corner.
   * - R9
     - A tone transient that also settles the bias at 0.5 ps steps needs about 2 million steps.
     - medium
     - The tran bench starts from the operating point and runs 10,000 steps; slow events live in the dc bench.
     - The wall time printed by ``.ci/run``.
   * - R10
     - Turning the bias off needs the inverse of EN, and no supply was planned for an inverter.
     - medium
     - The IP has a VDDL pin for the sg13_lv inverter; switches on nodes near VCC are sg13_hv.
     - Disabled states of the dc bench at ss_cold (VDDL 1.08 V) and ff_hot (VDDL 1.32 V).

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - With VCC up, IREF present, EN low and VDDL still at 0 V, the EN inverter has no supply and cannot turn the bias off.
     - high
     - Off is the default without VDDL: an sg13_hv pull-down, whose gate is pulled to VCC, holds the bias off until EN releases it.
     - The first state of the dc bench (VCC before VDDL, with IREF present), row vce.
   * - S2
     - The damped bypass at X, if returned to GND alone, defeats the split of CX during a fast VCC ramp.
     - high
     - The damped bypass is split between GND and VCC like CX. The fastest permitted VCC ramp is 100 ns, and the dc bench uses it.
     - The VCC ramp of the dc bench, row vce.
   * - S3
     - At constant stack current gm rises by 1.41 from 85 C to -20 C, which could use up the low-gain window.
     - medium
     - None. The temperature part is 1.4 dB, not 3 to 6 dB: sp_hg at tt gives 17.5 dB at -20 C and 16.1 dB at 85 C, because Le and the match take out most of the rise of gm. The low-gain mode stays at 5.6 dB (ss_hot) and 6.5 dB (ff_cold), inside its window. IREF stays a constant 100 uA, which keeps compression in the cold. The high-gain spread over corners (14.7 to 18.7 dB) comes mainly from the process corners and is open.
     - ``signoff sim signoff/lna.toml sp_hg --corner tt --at temp=-20`` and ``temp=85``; sp_hg and sp_lg at ss_hot and ff_cold. Rows gain_hg and gain_lg at every corner.
