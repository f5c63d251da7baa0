Circuit conventions
===================

Every analog block is one hand-written subcircuit in ``spice/CELL.sp``, whose
``.subckt`` name is the file name. Ports follow the block table of the
architecture, with buses written out most significant bit first (``band[3:0]``
becomes ``band3 band2 band1 band0``), and the supplies ``vdd vss`` always last.

Devices
-------

* Only ``nmos_lvt`` and ``pmos_lvt`` are used, with a whole ``nfin``.
* Instance names start with ``N`` (``Nn1``, ``Np1``), as the BSIM-CMG models
  require.
* ``l=21n`` by default, ``l=42n`` in the ring and in current sources where
  speed allows, because flicker noise and output resistance improve with
  length.
* The reason for each size is a short comment beside the device.
* A subcircuit of the project is never given ``m=``. Repeat the instance
  instead, because ngspice can drop the multiplier silently.

Passives and wires
------------------

* Resistors are written ``{10k*rscale}`` and capacitors ``{16p*cscale}``, so
  that the corner spread (±20 %) applies.
* Every internal net of a subcircuit carries ``Cw_NET NET vss {cwire}``.
  Nets between blocks get the same load in ``spice/magquadclock.sp`` and in
  the benches.
* No ideal source, switch, delay or amplifier stands in or between blocks.
  Benches drive clocks and data through a real source impedance (an inverter
  of the kit, or a resistor and real edges) and load each block with its next
  stage.

Corner parameters
-----------------

The sign-off header defines ``vdd``, ``rscale``, ``cscale``, ``cwire`` and
``vt_sigma_one_fin`` at each corner, together with the model file and the
temperature. Benches feed every supply from ``{vdd}``.

Simulation
----------

* Every ngspice run sets ``num_threads=1``, uses ``method=trap`` and runs in
  a folder of its own.
* Use 50 time steps a cycle for frequency, 200 for jitter, and at most 1 ps
  where the models need it. ngspice can abort on a small time step and still
  exit with 0, so every script reads the log for errors.
* Inside ``.control``, measure with the ``meas`` command rather than ``.meas``,
  so that the result exists as a vector.
* Benches print each figure as ``name = number``.

Digital controls
----------------

Band, pump, preset, divider-ratio and trim codes are static levels from the
control logic. In transistor benches they are driven as rail levels through
the kit's inverters or directly from ``{vdd}``.
