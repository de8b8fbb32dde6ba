"""Sizing: from the specification to the sizes, in the order of "Plutile
architecture and plan", section 4.

Contract between the device tables and the sizing code (design/devices.json,
written by `python -m plutile.sizing.devices`, `make devices`):

{
  "generator": "python -m plutile.sizing.devices (make devices); do not edit",
  "ngspice": "<version line>",
  "corners": {                      # the five locked corners, by name
    "<corner>": {
      "process": "tt", "vdd_v": 1.2, "temp_c": 27, "res": "typ", "cap": "typ",
      "nmos": {                     # sg13_lv_nmos, L = 0.13 um, per um of width
        "l_um": 0.13, "vds_v": VDD/2,
        "vgs_v": [...], "id_a_per_um": [...], "gm_s_per_um": [...], "gm_id_per_v": [...],
        "gds_s_per_um": [...], "cgg_f_per_um": [...], "cgd_f_per_um": [...], "cdb_f_per_um": [...],
        "vth_v": <Vgs at which id = 100 nA x W/L>
      },
      "switch": {                   # sg13_lv_nmos L = 0.13 um as the bank switch
        "ron_ohm_um": <R_on x W, gate at VDD, source and drain at 0 V>,
        "coff_f_per_um": <capacitance of one source/drain node to ground, gate at 0 V,
                          source and drain at VDD/2 (VMID), per um of width>
      },
      "varactor": {                 # sg13_lv_pmos, inversion mode: n-well at VDD,
                                    # S = D = VTUNE, gate DC at vg_v; gate capacitance
        "l_um": <L>, "vg_v": [...gate biases tried...],
        "vtune_v": [0.0, 0.1, ... 1.2],
        "c_f_per_um2": {"<vg_v>": [...C per um2 of gate area, one per vtune...]}
      },
      "cmim_f_per_um2": <area capacitance of cap_cmim>, "cmim_f_per_um": <perimeter term>,
      "rppd_ohm_per_sq": <rppd sheet resistance, from a long resistor>,
      "leak_a_per_um": {"nmos_off_85c": <Id at Vgs 0, Vds VDD, 85 C>, "pmos_off_85c": <...>},
      "bias_mos": {                 # the bias block's sg13_lv_nmos and sg13_lv_pmos, L = 1 um,
                                    # bulk on source, |Vds| = VDD/2, per um of width
        "l_um": 1.0, "vds_v": VDD/2, "vgs_v": [...|Vgs|...],
        "nmos_id_a_per_um": [...], "pmos_id_a_per_um": [...]
      }
    }
  }
}

Lengths in um, capacitances in F, currents in A, resistances in ohm; names
carry their units.  The sizing code reads only this file (and the spiral model
of plutile.model.spiral), never the simulator, so `make sizes` is pure Python.
"""
