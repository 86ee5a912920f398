import dataclasses
import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import zoom_model as zm  # noqa: E402

# INPUTS WITH A KNOWN CODE
KNOWN = np.array([-1.1, -0.9, -0.5, -0.0375, 0.0, 0.0374, 0.1, 0.5, 0.9, 1.1])


def figures_of(blocks):
    return dataclasses.asdict(blocks)


class IdealConverter(unittest.TestCase):
    def setUp(self):
        self.blocks = zm.ideal_blocks()
        self.offset = zm.calibration_offset_q2(self.blocks)

    def test_stored_offset_is_the_half_unit_shift(self):
        # half a coarse LSB, 1024 LSB, in quarter LSB
        self.assertLessEqual(abs(self.offset - 4096), 2)

    def test_codes_of_known_inputs(self):
        code, coarse, _ = zm.convert(self.blocks, KNOWN, self.offset)
        # the loop resolves 6144 LSB in 11175 steps
        np.testing.assert_array_less(np.abs(code - zm.ideal_code(KNOWN)), 1.01)
        expected_k = np.clip(np.floor((KNOWN + 1.2) / 0.075 + 0.5), 1, 30)
        np.testing.assert_array_equal(coarse, expected_k)

    def test_plus_0p1_as_the_transistors(self):
        code, coarse, acc2 = zm.convert(self.blocks, np.array([0.1]), self.offset)
        self.assertEqual(int(coarse[0]), 17)
        self.assertAlmostEqual(acc2[0] / zm.DEN, 0.611, places=2)
        self.assertLessEqual(abs(int(code[0]) - 2731), 1)

    def test_sign_of_the_input(self):
        plus, _, _ = zm.convert(self.blocks, np.array([0.3]), self.offset)
        minus, _, _ = zm.convert(self.blocks, np.array([-0.3]), self.offset)
        self.assertLessEqual(abs(int(plus[0]) + int(minus[0])), 1)
        self.assertGreater(int(plus[0]), 8000)

    def test_ideal_figures(self):
        figures = zm.model_figures(self.blocks, inl_points=441)
        self.assertLessEqual(abs(figures["offset_cal_uv"]), 1.01 * zm.LSB * 1e6)
        self.assertLessEqual(figures["inl_lsb"], 1.5)


class ErrorsMoveTheCode(unittest.TestCase):
    def test_doubled_half_unit_doubles_the_stored_shift(self):
        blocks = dataclasses.replace(zm.ideal_blocks(), half_p=80e-15, half_n=80e-15)
        self.assertLessEqual(abs(zm.calibration_offset_q2(blocks) - 2 * 4096), 4)

    def test_ota1_offset_adds_to_the_stored_offset(self):
        blocks = dataclasses.replace(zm.ideal_blocks(), ota1_offset_v=2e-3)
        moved = zm.calibration_offset_q2(blocks) - zm.calibration_offset_q2(zm.ideal_blocks())
        # 2 mV on 2.6 pF of top plates against Ci1: about +55 LSB
        self.assertAlmostEqual(moved / 4, 2e-3 / zm.LSB * (1 + 40 / 2560), delta=1.5)

    def test_calibration_removes_an_input_offset(self):
        blocks = dataclasses.replace(zm.ideal_blocks(), ota1_offset_v=2e-3)
        code, _, _ = zm.convert(blocks, np.array([0.0, 0.1]), zm.calibration_offset_q2(blocks))
        np.testing.assert_array_less(np.abs(code - zm.ideal_code(np.array([0.0, 0.1]))), 1.01)

    def test_latch_trip_moves_the_coarse_code_up_or_down(self):
        above = dataclasses.replace(zm.ideal_blocks(), latch_trip_v=0.05)
        below = dataclasses.replace(zm.ideal_blocks(), latch_trip_v=-0.05)
        pins = zm.differential_pins(np.array([0.0]))
        # 0 V sits 37.5 mV above the 15/16 threshold and 37.5 mV below 16/17
        self.assertEqual(int(zm.coarse_search(above, *pins)[0]), 15)
        self.assertEqual(int(zm.coarse_search(zm.ideal_blocks(), *pins)[0]), 16)
        self.assertEqual(int(zm.coarse_search(below, *pins)[0]), 17)
        pins = zm.differential_pins(np.array([-0.05]))
        self.assertEqual(int(zm.coarse_search(zm.ideal_blocks(), *pins)[0]), 15)
        self.assertEqual(int(zm.coarse_search(below, *pins)[0]), 16)

    def test_group_error_makes_inl(self):
        caps = list(zm.ideal_blocks().cdac_p)
        caps[0] *= 1.01
        blocks = dataclasses.replace(zm.ideal_blocks(), cdac_p=tuple(caps))
        self.assertGreater(zm.inl_lsb(blocks, zm.calibration_offset_q2(blocks), points=441), 10)

    def test_low_gain_and_clipping_are_errors(self):
        offset = zm.calibration_offset_q2(zm.ideal_blocks())
        clipped = dataclasses.replace(zm.ideal_blocks(), ota1_swing_v=0.05)
        code, _, _ = zm.convert(clipped, np.array([0.1]), offset)
        self.assertGreater(abs(int(code[0]) - 2731), 30)


class ControllerArithmetic(unittest.TestCase):
    def test_reciprocal(self):
        self.assertEqual(zm.DEN, 11175)
        self.assertEqual(zm.RECIP, (24576 * 2 ** 20 + 5587) // 11175)

    def test_full_fraction_is_three_coarse_lsb(self):
        self.assertEqual(int(zm.conversion_value_q2(1, zm.DEN)), 24576 - 131072)

    def test_coi_weights(self):
        q = np.zeros((2, zm.N_FINE), dtype=np.int64)
        q[0, 0] = 1
        q[1, -1] = 1
        acc1, acc2 = zm.coi_accumulate(q)
        np.testing.assert_array_equal(acc2, [zm.N_FINE - 1, 0])
        np.testing.assert_array_equal(acc1, [1, 1])
        acc1, acc2 = zm.coi_accumulate(np.ones((1, zm.N_FINE), dtype=np.int64))
        self.assertEqual((int(acc1[0]), int(acc2[0])), (zm.N_FINE, zm.DEN))

    def test_rounding_and_saturation(self):
        np.testing.assert_array_equal(zm.output_code([-6, -5, -3, -2, 1, 2, 6], 0), [-1, -1, -1, 0, 0, 1, 2])
        np.testing.assert_array_equal(zm.output_code([10 ** 6, -10 ** 6], 0), [32767, -32768])
        np.testing.assert_array_equal(zm.saturate20([600000, -600000]), [524287, -524288])

    def test_positive_over_range_saturates(self):
        blocks = zm.ideal_blocks()
        offset = zm.calibration_offset_q2(blocks)
        code, coarse, _ = zm.convert(blocks, np.array([1.1, 1.2, 1.4, -1.4]), offset)
        np.testing.assert_array_equal(coarse, [30, 30, 30, 1])
        self.assertLess(int(code[0]), 32767)
        np.testing.assert_array_equal(code[1:], [32767, 32767, -32768])

    def test_code_groups(self):
        np.testing.assert_array_equal(zm.code_groups(32), [1, 1, 1, 1, 1, 1])
        np.testing.assert_array_equal(zm.code_groups(17), [1, 0, 0, 0, 1, 0])
        np.testing.assert_array_equal(zm.code_groups(15), [0, 1, 1, 1, 1, 0])


class WorstCases(unittest.TestCase):
    def test_larger_magnitude_in_both_orders(self):
        self.assertEqual(zm.larger_magnitude(-3.0, 2.0), -3.0)
        self.assertEqual(zm.larger_magnitude(2.0, -3.0), -3.0)
        self.assertEqual(zm.larger_magnitude(3.0, -2.0), 3.0)
        self.assertEqual(zm.larger_magnitude(-2.0, 3.0), 3.0)

    def test_largest_excursion_in_both_signs(self):
        self.assertEqual(zm.largest_magnitude(np.array([1.0, -5.0, 3.0])), 5.0)
        self.assertEqual(zm.largest_magnitude(np.array([-1.0, 5.0, -3.0])), 5.0)

    def test_quantizer_memory_in_both_orders(self):
        blocks = dataclasses.replace(zm.ideal_blocks(), quantizer_trip_after0_v=0.01, quantizer_trip_after1_v=-0.01)
        swapped = dataclasses.replace(blocks, quantizer_trip_after0_v=-0.01, quantizer_trip_after1_v=0.01)
        y = np.array([0.005, 0.005])
        previous = np.array([0, 1])
        np.testing.assert_array_equal(zm.quantizer_decision(blocks, y, 0 * y, previous), [0, 1])
        np.testing.assert_array_equal(zm.quantizer_decision(swapped, y, 0 * y, previous), [1, 0])


class Noise(unittest.TestCase):
    def test_coi_noise_gain(self):
        self.assertAlmostEqual(zm.coi_noise_gain(), 2 / math.sqrt(3 * zm.N_FINE), delta=0.002)

    def test_ktc_of_the_ideal_array(self):
        # 4 kT/C on 2.6 pF at 27 C through the CoI weights: about 7.5 uV
        self.assertAlmostEqual(zm.thermal_noise_uv(zm.ideal_blocks()), 7.54, delta=0.05)

    def test_ota_noise_adds(self):
        noisy = dataclasses.replace(zm.ideal_blocks(), ota1_noise_v2_hz=(17e-9) ** 2, ota1_gbw_hz=14e6)
        self.assertGreater(zm.thermal_noise_uv(noisy), 10)


class BadFigures(unittest.TestCase):
    def setUp(self):
        self.figures = figures_of(zm.ideal_blocks())

    def test_complete_figures_are_taken(self):
        self.assertEqual(zm.blocks_from_figures(self.figures), zm.ideal_blocks())

    def test_missing_figure(self):
        del self.figures["ota1_gain"]
        with self.assertRaisesRegex(ValueError, "missing: ota1_gain"):
            zm.blocks_from_figures(self.figures)

    def test_garbled_figures(self):
        cases = {"ota1_gbw_hz": "14e6", "ota2_offset_v": float("nan"), "latch_trip_v": None,
                 "ota1_noise_v2_hz": -1e-16, "ota2_gain": 0.5, "quantizer_trip_after0_v": 3.0,
                 "cdac_p": (80e-15,) * 5, "cdac_n": (1e-15, 8e-14, 8e-14, 8e-14, 8e-14, 8e-14),
                 "temperature_c": float("inf"), "half_p": True}
        for name, value in cases.items():
            with self.subTest(name=name), self.assertRaises(ValueError):
                zm.blocks_from_figures(self.figures | {name: value})

    def test_unknown_figure(self):
        with self.assertRaisesRegex(ValueError, "unknown"):
            zm.blocks_from_figures(self.figures | {"ota3_gain": 1e5})


if __name__ == "__main__":
    unittest.main()
