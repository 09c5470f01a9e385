import math
import tempfile
import unittest
from pathlib import Path

from verify import model_table

ROOT = Path(__file__).resolve().parent.parent


def card():
    text = (ROOT / "models/coil_card.spice").read_text()
    return {name: float(value) for name, value in (word.split("=") for word in text.split() if "=" in word
                                                    and word.split("=")[0] in ("card_l1", "card_l2", "card_k"))}


class SelfResonance(unittest.TestCase):
    def test_shipped_coil_against_a_hand_calculation(self):
        # differential: both ends' Cox in series with Csub, Rsub far above Csub's
        # reactance there, in series across the coil, with Cp beside them
        values = model_table.values("coil")
        end = 1 / (1 / (values["cox_ff"] / 4) + 1 / (values["csub_ff"] / 4))
        capacitance = (end / 2 + values["cp_ff"]) * 1e-15
        figures = card()
        inductance = figures["card_l1"] + figures["card_l2"] + 2 * figures["card_k"] * math.sqrt(
            figures["card_l1"] * figures["card_l2"])
        hand = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
        with tempfile.TemporaryDirectory() as folder:
            simulated = model_table.srf("coil", ROOT, folder)
        self.assertLess(abs(simulated / hand - 1), 0.03, f"{simulated:.4e} against {hand:.4e} by hand")

    def test_unknown_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RuntimeError):
                model_table.srf("no_such_coil", ROOT, folder)


if __name__ == "__main__":
    unittest.main()
