#include <cmath>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "check.h"
#include "hand/threshold_inputs.h"
#include "hand/thresholds.h"

using fostr::hand::Device;
using fostr::hand::fallingThreshold;
using fostr::hand::OutsideValidity;
using fostr::hand::risingThreshold;

namespace {

void near(double actual, double expected, int line, double tolerance = 1e-12) {
    if (std::fabs(actual - expected) <= tolerance) return;
    std::ostringstream text;
    text.precision(15);
    text << "got " << actual << ", expected " << expected << " within " << tolerance;
    check::fail(__FILE__, line, text.str());
}

// the forms of the architecture, for equal thresholds
double equalRising(double vdd, double threshold, double ratio) {
    return (vdd + std::sqrt(ratio) * threshold) / (1 + std::sqrt(ratio));
}

double equalFalling(double vdd, double threshold, double ratio) {
    return std::sqrt(ratio) * (vdd - threshold) / (1 + std::sqrt(ratio));
}

constexpr double kStep = 1e-6;

}  // namespace

// worked cases
// V+ = (1.8 + 0.45 - 0.4 + 2 * 0.5) / (1 + 2) = 2.85 / 3 = 0.95 V, bn = 400e-6 / 100e-6 = 4
// V- = (1.5 * (1.8 - 0.5) - 0.45 + 0.4) / (1 + 1.5) = 1.9 / 2.5 = 0.76 V, bp = 225e-6 / 100e-6 = 2.25
TEST(rising_worked_case) {
    near(risingThreshold(1.8, {0.5, 400e-6}, 0.45, {0.4, 100e-6}), 0.95, __LINE__);
}

TEST(falling_worked_case) {
    near(fallingThreshold(1.8, {0.5, 225e-6}, 0.45, {0.4, 100e-6}), 0.76, __LINE__);
}

// V+ = (1.8 + 2 * 0.5) / 3 = 0.933333 V and V- = 1.5 * 1.3 / 2.5 = 0.78 V
TEST(equal_threshold_worked_case) {
    near(risingThreshold(1.8, {0.5, 400e-6}, 0.5, {0.5, 100e-6}), 2.8 / 3, __LINE__);
    near(fallingThreshold(1.8, {0.5, 225e-6}, 0.5, {0.5, 100e-6}), 0.78, __LINE__);
}

TEST(equal_thresholds_reduce_to_architecture_forms) {
    for (double vdd : {1.6, 1.8, 1.95})
        for (double threshold : {0.35, 0.5, 0.7})
            for (double ratio : {0.25, 1.0, 2.25, 7.0}) {
                const Device first{threshold, ratio * 50e-6};
                const Device third{threshold, 50e-6};
                near(risingThreshold(vdd, first, threshold, third), equalRising(vdd, threshold, ratio), __LINE__);
                near(fallingThreshold(vdd, first, threshold, third), equalFalling(vdd, threshold, ratio), __LINE__);
            }
}

// the result is put back into the two saturation currents, which must agree
TEST(thresholds_balance_the_saturation_currents) {
    const double vdd = 1.8;
    for (double ratio : {0.3, 1.0, 3.7})
        for (double second : {0.38, 0.46, 0.55}) {
            const Device first{0.47, ratio * 80e-6};
            const Device third{0.41, 80e-6};

            const double vPlus = risingThreshold(vdd, first, second, third);
            const double nstack = vPlus - second;
            near(first.gain * std::pow(vPlus - first.threshold, 2),
                 third.gain * std::pow(vdd - nstack - third.threshold, 2), __LINE__, 1e-15);

            const double vMinus = fallingThreshold(vdd, first, second, third);
            const double pstack = vMinus + second;
            near(first.gain * std::pow(vdd - vMinus - first.threshold, 2),
                 third.gain * std::pow(pstack - third.threshold, 2), __LINE__, 1e-15);
        }
}

// swapping n for p mirrors the window about VDD/2
TEST(falling_threshold_mirrors_rising) {
    for (double ratio : {0.5, 2.0})
        for (double second : {0.4, 0.5}) {
            const Device first{0.45, ratio * 100e-6};
            const Device third{0.42, 100e-6};
            near(fallingThreshold(1.8, first, second, third), 1.8 - risingThreshold(1.8, first, second, third),
                 __LINE__);
        }
}

TEST(rising_threshold_falls_with_bn) {
    double previous = 1.8;
    for (double ratio : {0.25, 1.0, 2.25, 4.0, 9.0}) {
        const double vPlus = risingThreshold(1.8, {0.5, ratio * 100e-6}, 0.45, {0.4, 100e-6});
        CHECK(vPlus < previous);
        previous = vPlus;
    }
}

TEST(falling_threshold_rises_with_bp) {
    double previous = 0;
    for (double ratio : {0.25, 1.0, 2.25, 4.0, 9.0}) {
        const double vMinus = fallingThreshold(1.8, {0.5, ratio * 100e-6}, 0.45, {0.4, 100e-6});
        CHECK(vMinus > previous);
        previous = vMinus;
    }
}

// limits of the rising threshold
// MN1 off: VDD + VT(MN2) - VT(MN3) - VT(MN1) = VDD - 0.5 V changes sign at VDD = 0.5 V
TEST(rising_mn1_off_limit) {
    const Device mn1{0.5, 400e-6};
    const Device mn3{0.5, 100e-6};
    CHECK(risingThreshold(0.5 + kStep, mn1, 0.5, mn3) > 0.5);
    CHECK_THROWS(OutsideValidity, risingThreshold(0.5 - kStep, mn1, 0.5, mn3), "MN1", "MN3", "off");
}

// V(nstack) = (1.8 - 0.4 + 2 * (0.4 - VT(MN2))) / 3 reaches VGND at VT(MN2) = 1.1 V
TEST(rising_nstack_limit) {
    const Device mn1{0.4, 400e-6};
    const Device mn3{0.4, 100e-6};
    CHECK(risingThreshold(1.8, mn1, 1.1 - kStep, mn3) < 1.1);
    CHECK_THROWS(OutsideValidity, risingThreshold(1.8, mn1, 1.1 + kStep, mn3), "nstack", "VGND");
}

// V+ - VDD = (VT(MN2) - 0.4 - 0.1 * (1.8 - 0.5)) / 1.1 reaches zero at VT(MN2) = 0.53 V
TEST(rising_vdd_limit) {
    const Device mn1{0.5, 1e-6};
    const Device mn3{0.4, 100e-6};
    CHECK(risingThreshold(1.8, mn1, 0.53 - kStep, mn3) <= 1.8);
    CHECK_THROWS(OutsideValidity, risingThreshold(1.8, mn1, 0.53 + kStep, mn3), "V+", "above VDD");
}

// limits of the falling threshold, mirrors of the three above
TEST(falling_mp1_off_limit) {
    const Device mp1{0.5, 400e-6};
    const Device mp3{0.5, 100e-6};
    CHECK(fallingThreshold(0.5 + kStep, mp1, 0.5, mp3) < kStep);
    CHECK_THROWS(OutsideValidity, fallingThreshold(0.5 - kStep, mp1, 0.5, mp3), "MP1", "MP3", "off");
}

TEST(falling_pstack_limit) {
    const Device mp1{0.4, 400e-6};
    const Device mp3{0.4, 100e-6};
    CHECK(fallingThreshold(1.8, mp1, 1.1 - kStep, mp3) > 0.7);
    CHECK_THROWS(OutsideValidity, fallingThreshold(1.8, mp1, 1.1 + kStep, mp3), "pstack", "VPWR");
}

TEST(falling_vgnd_limit) {
    const Device mp1{0.5, 1e-6};
    const Device mp3{0.4, 100e-6};
    CHECK(fallingThreshold(1.8, mp1, 0.53 - kStep, mp3) >= 0);
    CHECK_THROWS(OutsideValidity, fallingThreshold(1.8, mp1, 0.53 + kStep, mp3), "V-", "below VGND");
}

// MN1 and MP1 leave saturation when the second device's threshold exceeds the first's; that is a stated
// assumption, not a refusal
TEST(input_device_saturation_not_enforced) {
    near(risingThreshold(1.8, {0.45, 400e-6}, 0.5, {0.45, 100e-6}), (1.8 + 0.5 - 0.45 + 0.9) / 3, __LINE__);
    near(fallingThreshold(1.8, {0.45, 400e-6}, 0.5, {0.45, 100e-6}), (2 * 1.35 - 0.5 + 0.45) / 3, __LINE__);
}

TEST(bad_arguments_refused) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double infinity = std::numeric_limits<double>::infinity();
    for (double bad : {0.0, -0.5, nan, infinity}) {
        const Device first{0.5, 400e-6};
        const Device third{0.4, 100e-6};
        CHECK_THROWS(std::invalid_argument, risingThreshold(bad, first, 0.45, third), "vdd");
        CHECK_THROWS(std::invalid_argument, risingThreshold(1.8, {bad, 400e-6}, 0.45, third), "mn1.vt");
        CHECK_THROWS(std::invalid_argument, risingThreshold(1.8, {0.5, bad}, 0.45, third), "mn1.k");
        CHECK_THROWS(std::invalid_argument, risingThreshold(1.8, first, bad, third), "mn2.vt");
        CHECK_THROWS(std::invalid_argument, risingThreshold(1.8, first, 0.45, {bad, 100e-6}), "mn3.vt");
        CHECK_THROWS(std::invalid_argument, risingThreshold(1.8, first, 0.45, {0.4, bad}), "mn3.k");
        CHECK_THROWS(std::invalid_argument, fallingThreshold(bad, first, 0.45, third), "vdd");
        CHECK_THROWS(std::invalid_argument, fallingThreshold(1.8, {bad, 400e-6}, 0.45, third), "mp1.vt");
        CHECK_THROWS(std::invalid_argument, fallingThreshold(1.8, {0.5, bad}, 0.45, third), "mp1.k");
        CHECK_THROWS(std::invalid_argument, fallingThreshold(1.8, first, bad, third), "mp2.vt");
        CHECK_THROWS(std::invalid_argument, fallingThreshold(1.8, first, 0.45, {bad, 100e-6}), "mp3.vt");
        CHECK_THROWS(std::invalid_argument, fallingThreshold(1.8, first, 0.45, {0.4, bad}), "mp3.k");
    }
}

// input files
namespace {

const char* const kGoodText =
    "# worked case\n"
    "vdd = 1.8\n"
    "\n"
    "mn1.vt = 0.5\n"
    "mn1.k = 400e-6   # A/V^2\n"
    "mn2.vt=0.45\n"
    "  mn3.vt\t= 0.4\n"
    "mn3.k = 1.0E-4\r\n"
    "mp3.k = 100e-6\n"
    "mp1.vt = 0.5\n"
    "mp1.k = 225e-6\n"
    "mp2.vt = .45\n"
    "mp3.vt = +0.4\n";

fostr::hand::ParsedInputs parse(const std::string& text) {
    std::istringstream stream(text);
    return fostr::hand::parseThresholdInputs(stream, "case.txt");
}

// the good text with one line replaced, added (replaced empty) or removed (replacement empty)
std::string edited(const std::string& line, const std::string& replacement) {
    std::string text = kGoodText;
    if (line.empty()) return text + replacement + "\n";
    const auto at = text.find(line + "\n");
    return text.replace(at, line.size() + 1, replacement.empty() ? "" : replacement + "\n");
}

}  // namespace

TEST(input_file_read) {
    const auto parsed = parse(kGoodText);
    CHECK_EQ(parsed.problems, std::vector<std::string>{});
    const auto& inputs = parsed.inputs;
    CHECK_EQ(inputs.vdd, 1.8);
    CHECK_EQ(inputs.mn1.threshold, 0.5);
    CHECK_EQ(inputs.mn1.gain, 400e-6);
    CHECK_EQ(inputs.mn2Threshold, 0.45);
    CHECK_EQ(inputs.mn3.threshold, 0.4);
    CHECK_EQ(inputs.mn3.gain, 100e-6);
    CHECK_EQ(inputs.mp1.threshold, 0.5);
    CHECK_EQ(inputs.mp1.gain, 225e-6);
    CHECK_EQ(inputs.mp2Threshold, 0.45);
    CHECK_EQ(inputs.mp3.threshold, 0.4);
    CHECK_EQ(inputs.mp3.gain, 100e-6);
}

// the garbled line sets nothing, so its key is missing as well
TEST(input_file_garbled_lines) {
    for (const char* line : {"mn2.vt 0.45", "mn2.vt = = 0.45", "mn2.vt =", "= 0.45", "mn2.vt = 0.45 = 0.5"})
        CHECK_EQ(parse(edited("mn2.vt=0.45", line)).problems,
                 (std::vector<std::string>{
                     "case.txt:6: cannot parse \"" + std::string(line) + "\", expected key = value",
                     "case.txt:13: no line sets mn2.vt"}));
}

TEST(input_file_unknown_key) {
    CHECK_EQ(parse(edited("", "mn2.k = 400e-6")).problems,
             std::vector<std::string>{"case.txt:14: unknown key mn2.k"});
    CHECK_EQ(parse(edited("vdd = 1.8", "VDD = 1.8")).problems,
             (std::vector<std::string>{"case.txt:2: unknown key VDD", "case.txt:13: no line sets vdd"}));
}

TEST(input_file_repeated_key) {
    CHECK_EQ(parse(edited("", "mn1.vt = 0.5")).problems,
             std::vector<std::string>{"case.txt:14: mn1.vt repeated, first set on line 4"});
}

TEST(input_file_missing_key) {
    CHECK_EQ(parse(edited("mp3.k = 100e-6", "")).problems,
             std::vector<std::string>{"case.txt:12: no line sets mp3.k"});
    CHECK_EQ(parse("# nothing\n\n").problems.size(), 11u);
    CHECK_EQ(parse("").problems.front(), std::string("case.txt:1: no line sets vdd"));
}

TEST(input_file_not_a_number) {
    for (const char* value : {"1.8V", "1,8", "0x1p0", "nan", "inf", "1.8 1.9", "e5", "."})
        CHECK_EQ(parse(edited("vdd = 1.8", "vdd = " + std::string(value))).problems,
                 std::vector<std::string>{"case.txt:2: vdd = " + std::string(value) + " is not a number"});
}

TEST(input_file_not_finite) {
    CHECK_EQ(parse(edited("mp1.k = 225e-6", "mp1.k = 2e999")).problems,
             std::vector<std::string>{"case.txt:11: mp1.k = 2e999 is not a finite number"});
}

TEST(input_file_not_positive) {
    for (const char* value : {"0", "-0.45", "-0", "0e-3"})
        CHECK_EQ(parse(edited("mp2.vt = .45", "mp2.vt = " + std::string(value))).problems,
                 std::vector<std::string>{"case.txt:12: mp2.vt = " + std::string(value) + " must be positive"});
}

TEST_MAIN()
