#!/usr/bin/env python3
# ==============================================================================
# test_gates_to_spice.py: unit tests of the gate netlist converter
# ==============================================================================

import contextlib
import copy
import io
import json
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))

import gates_to_spice  # noqa: E402

# Power pins sit between the signal pins, as on the kit's .subckt lines
KIT = """* small kit
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
R0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
R1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 VGND D Q VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__dlxbn_1 D GATE_N VGND VNB VPB VPWR Q Q_N
X0 VGND a_1124_47# Q_N VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VGND a_716_21# Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__pair_1 A VGND VNB VPB
+ VPWR Y
Xfirst A VGND VNB VPB VPWR mid sky130_fd_sc_hd__inv_1
Xsecond mid VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1
.ends
"""

LIBRARY = {
    "sky130_fd_sc_hd__inv_1": {"ports": {"A": {"direction": "input"}, "Y": {"direction": "output"}}},
    "sky130_fd_sc_hd__conb_1": {"ports": {"HI": {"direction": "output"}, "LO": {"direction": "output"}}},
    "sky130_fd_sc_hd__dfrtp_1": {"ports": {"CLK": {"direction": "input"}, "D": {"direction": "input"},
                                           "RESET_B": {"direction": "input"}, "Q": {"direction": "output"}}},
    "sky130_fd_sc_hd__pair_1": {"ports": {"A": {"direction": "input"}, "Y": {"direction": "output"}}},
    "sky130_fd_sc_hd__dlxbn_1": {"ports": {"D": {"direction": "input"}, "GATE_N": {"direction": "input"},
                                           "Q": {"direction": "output"}, "Q_N": {"direction": "output"}}},
}

# Tie into a flop, its output through a two-cell pair and an inverter
TOP = {
    "ports": {
        "CLK":   {"direction": "input",  "bits": [2]},
        "RST":   {"direction": "input",  "bits": [3]},
        "OUT":   {"direction": "output", "bits": [4]},
        "OUT_N": {"direction": "output", "bits": [5]},
    },
    "cells": {
        "$auto$tie$1": {"hide_name": 1, "type": "sky130_fd_sc_hd__conb_1",
                        "port_directions": {"HI": "output"}, "connections": {"HI": [10]}},
        "state_reg": {"hide_name": 0, "type": "sky130_fd_sc_hd__dfrtp_1",
                      "connections": {"CLK": [2], "D": [10], "RESET_B": [3], "Q": [4]}},
        "$abc$7": {"hide_name": 1, "type": "sky130_fd_sc_hd__pair_1",
                   "connections": {"A": [4], "Y": [11]}},
        "$abc$8": {"hide_name": 1, "type": "sky130_fd_sc_hd__inv_1",
                   "connections": {"A": [11], "Y": [5]}},
    },
    "netnames": {
        "CLK":   {"hide_name": 0, "bits": [2]},
        "RST":   {"hide_name": 0, "bits": [3]},
        "OUT":   {"hide_name": 0, "bits": [4]},
        "OUT_N": {"hide_name": 0, "bits": [5]},
        "state": {"hide_name": 0, "bits": [4]},
        "delayed[0]": {"hide_name": 0, "bits": [11]},
        "$abc$tie": {"hide_name": 1, "bits": [10]},
    },
}

PORTS = "OUT OUT_N CLK RST"

# Latch with both outputs on ports, its gate shared with the flop's reset
LATCH_TOP = copy.deepcopy(TOP)
LATCH_TOP["ports"].update({
    "POLARITY":   {"direction": "input",  "bits": [6]},
    "POLARITY_Q": {"direction": "output", "bits": [7]},
    "POLARITY_N": {"direction": "output", "bits": [8]},
})
LATCH_TOP["cells"]["polarity_latch"] = {
    "hide_name": 0, "type": "sky130_fd_sc_hd__dlxbn_1",
    "connections": {"D": [6], "GATE_N": [3], "Q": [7], "Q_N": [8]},
}

LATCH_PORTS = "OUT OUT_N CLK RST POLARITY POLARITY_Q POLARITY_N"


class GatesToSpiceTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.kit = self.path("kit.spice")
        with open(self.kit, "w") as handle:
            handle.write(KIT)
        self.output = self.path("top.spice")

    def tearDown(self):
        self.folder.cleanup()

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def write_gates(self, top, library=LIBRARY):
        gates = self.path("top.json")
        modules = dict(library)
        modules["top"] = top
        with open(gates, "w") as handle:
            json.dump({"modules": modules}, handle)
        return gates

    def run_tool(self, gates, kit=None, ports=PORTS):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            status = gates_to_spice.main([gates, kit or self.kit, self.output, "--top", "top", "--ports", ports])
        return status, errors.getvalue()

    def expect_failure(self, gates, text, **options):
        status, message = self.run_tool(gates, **options)
        self.assertEqual(status, 1, message)
        self.assertIn(text, message)
        self.assertFalse(os.path.exists(self.output))

    # --------------------------------------------------------------------------
    # Known netlist
    # --------------------------------------------------------------------------

    def test_known_netlist(self):
        status, message = self.run_tool(self.write_gates(TOP))
        self.assertEqual(status, 0, message)
        with open(self.output) as handle:
            lines = handle.read().splitlines()
        body = lines[lines.index(".subckt top OUT OUT_N CLK RST DVDD VSS") + 1:lines.index(".ends top")]
        self.assertEqual(body, [
            "Xu0 VSS VSS DVDD DVDD n10 Xu0_LO_open sky130_fd_sc_hd__conb_1",
            "Xstate_reg CLK n10 RST VSS VSS DVDD DVDD OUT sky130_fd_sc_hd__dfrtp_1",
            "Xu2 OUT VSS VSS DVDD DVDD delayed_0 sky130_fd_sc_hd__pair_1",
            "Xu3 delayed_0 VSS VSS DVDD DVDD OUT_N sky130_fd_sc_hd__inv_1",
        ])

        # Each used cell once, with the cell it calls and without the unused ones
        subckts = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
        self.assertEqual(sorted(subckts), sorted(["top", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__dfrtp_1",
                                                  "sky130_fd_sc_hd__pair_1", "sky130_fd_sc_hd__inv_1"]))
        self.assertIn(".subckt sky130_fd_sc_hd__pair_1 A VGND VNB VPB VPWR Y", lines)
        self.assertEqual(sum(1 for line in lines if line.lower().startswith(".ends")), 5)

    def test_latch_with_both_outputs(self):
        status, message = self.run_tool(self.write_gates(LATCH_TOP), ports=LATCH_PORTS)
        self.assertEqual(status, 0, message)
        with open(self.output) as handle:
            lines = handle.read().splitlines()
        self.assertIn(".subckt top OUT OUT_N CLK RST POLARITY POLARITY_Q POLARITY_N DVDD VSS", lines)
        self.assertIn("Xpolarity_latch POLARITY RST VSS VSS DVDD DVDD POLARITY_Q POLARITY_N sky130_fd_sc_hd__dlxbn_1",
                      lines)
        self.assertIn(".subckt sky130_fd_sc_hd__dlxbn_1 D GATE_N VGND VNB VPB VPWR Q Q_N", lines)

    def test_latch_with_one_output_used(self):
        top = copy.deepcopy(LATCH_TOP)
        del top["ports"]["POLARITY_N"]
        del top["cells"]["polarity_latch"]["connections"]["Q_N"]
        status, message = self.run_tool(self.write_gates(top), ports="OUT OUT_N CLK RST POLARITY POLARITY_Q")
        self.assertEqual(status, 0, message)
        with open(self.output) as handle:
            lines = handle.read().splitlines()
        self.assertIn("Xpolarity_latch POLARITY RST VSS VSS DVDD DVDD POLARITY_Q Xpolarity_latch_Q_N_open "
                      "sky130_fd_sc_hd__dlxbn_1", lines)

    def test_latch_outputs_swapped_onto_one_net(self):
        top = copy.deepcopy(LATCH_TOP)
        top["cells"]["polarity_latch"]["connections"]["Q_N"] = [7]
        top["ports"]["POLARITY_N"]["bits"] = [9]
        self.expect_failure(self.write_gates(top), "has 2 drivers", ports=LATCH_PORTS)

    # --------------------------------------------------------------------------
    # Garbled or missing input
    # --------------------------------------------------------------------------

    def test_missing_gate_netlist(self):
        self.expect_failure(self.path("absent.json"), "cannot read gate netlist")

    def test_missing_kit(self):
        self.expect_failure(self.write_gates(TOP), "cannot read kit netlist", kit=self.path("absent.spice"))

    def test_garbled_json(self):
        gates = self.path("top.json")
        with open(gates, "w") as handle:
            handle.write('{"modules": {"top": {"ports": ')
        self.expect_failure(gates, "not a Yosys JSON netlist")

    def test_kit_without_ends(self):
        kit = self.path("cut.spice")
        with open(kit, "w") as handle:
            handle.write(KIT.rsplit(".ends", 1)[0])
        self.expect_failure(self.write_gates(TOP), "has no .ends", kit=kit)

    def test_unknown_cell(self):
        top = copy.deepcopy(TOP)
        top["cells"]["$abc$8"]["type"] = "sky130_fd_sc_hd__inv_9"
        self.expect_failure(self.write_gates(top), "unknown cell type 'sky130_fd_sc_hd__inv_9'")

    def test_input_pin_without_net(self):
        top = copy.deepcopy(TOP)
        del top["cells"]["state_reg"]["connections"]["RESET_B"]
        self.expect_failure(self.write_gates(top), "pin RESET_B of cell state_reg")

    def test_empty_and_undefined_bits(self):
        for bits in ([], ["x"]):
            top = copy.deepcopy(TOP)
            top["cells"]["$abc$8"]["connections"]["A"] = bits
            self.expect_failure(self.write_gates(top), "has no net")

    def test_constant_bit(self):
        top = copy.deepcopy(TOP)
        top["cells"]["state_reg"]["connections"]["D"] = ["1"]
        self.expect_failure(self.write_gates(top), "tied to constant 1")

    def test_foreign_pin(self):
        top = copy.deepcopy(TOP)
        top["cells"]["$abc$8"]["connections"]["B"] = [11]
        self.expect_failure(self.write_gates(top), "pin B is not a signal pin")

    def test_power_pin_in_gate_netlist(self):
        top = copy.deepcopy(TOP)
        top["cells"]["$abc$8"]["connections"]["VPWR"] = [2]
        self.expect_failure(self.write_gates(top), "pin VPWR is not a signal pin")

    def test_undriven_net(self):
        top = copy.deepcopy(TOP)
        top["cells"]["$abc$8"]["connections"]["A"] = [12]
        self.expect_failure(self.write_gates(top), "has no driver")

    def test_two_drivers(self):
        top = copy.deepcopy(TOP)
        top["cells"]["$abc$8"]["connections"]["Y"] = [4]
        self.expect_failure(self.write_gates(top), "has 2 drivers")

    def test_port_list_mismatch(self):
        self.expect_failure(self.write_gates(TOP), "port list does not match", ports="OUT CLK RST")

    def test_ports_sharing_a_net(self):
        top = copy.deepcopy(TOP)
        top["ports"]["OUT_N"]["bits"] = [4]
        self.expect_failure(self.write_gates(top), "share one net")

    def test_missing_top(self):
        gates = self.path("top.json")
        with open(gates, "w") as handle:
            json.dump({"modules": LIBRARY}, handle)
        self.expect_failure(gates, "module top not found")

    def test_unknown_direction(self):
        library = copy.deepcopy(LIBRARY)
        del library["sky130_fd_sc_hd__inv_1"]
        self.expect_failure(self.write_gates(TOP, library), "has no direction")


if __name__ == "__main__":
    unittest.main()
