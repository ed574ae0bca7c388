// ============================================================================
// test_wave.cpp  tests of the wrdata reader
// ============================================================================
#include "check.hpp"
#include "wave.hpp"

#include <sstream>

namespace {

Waveform parse(const std::string& text, const std::vector<std::string>& signals)
{
    std::istringstream in(text);
    return parse_waveform(in, "test", signals);
}

// Header and spacing as ngspice-45 writes them
const std::string ngspice_text =
    " time            v(outp)         v(outn)        \n"
    " 0.00000000e+00  9.00000000e-01  8.00000000e-01 \n"
    " 1.00000000e-13  9.02261944e-01  7.97738056e-01 \n";

}  // namespace

void wave_tests()
{
    // Column names
    Waveform wave = parse(ngspice_text, {"outn", "v(outp)"});
    check::that(wave.time.size() == 2, "wave: two rows read");
    check::near(wave.time[1], 1e-13, 1e-25, "wave: time column");
    check::near(wave.columns[0][0], 0.8, 1e-12, "wave: outn found as v(outn)");
    check::near(wave.columns[1][1], 0.902261944, 1e-12, "wave: v(outp) found exactly");

    std::string bare = " time outp outn\n 0 1 2\n";
    check::near(parse(bare, {"v(outn)"}).columns[0][0], 2.0, 0.0, "wave: v(outn) found as outn");
    check::near(parse("# comment\n" + bare, {"OUTP"}).columns[0][0], 1.0, 0.0,
                "wave: comment line and upper case name");

    std::vector<double> diff = difference({1.0, 0.5}, {0.25, 1.0});
    check::near(diff[1], -0.5, 0.0, "wave: difference is plus minus minus");

    // Missing or garbled input
    check::fails([] { parse(ngspice_text, {"outx"}); }, "wave: missing column fails");
    check::fails([] { parse(" time outp\n 0 1\n 1e-12 0.5x\n", {"outp"}); }, "wave: garbled number fails");
    check::fails([] { parse(" time outp\n 0 1\n 1e-12\n", {"outp"}); }, "wave: short row fails");
    check::fails([] { parse(" time outp\n 0 1 2\n", {"outp"}); }, "wave: long row fails");
    check::fails([] { parse(" time outp\n 0 nan\n", {"outp"}); }, "wave: nan fails");
    check::fails([] { parse("", {"outp"}); }, "wave: empty file fails");
    check::fails([] { parse(" time outp\n\n", {"outp"}); }, "wave: header alone fails");
    check::fails([] { read_waveform("tests/cases/meas/absent.txt", {"outp"}); }, "wave: missing file fails");

    // File written by ngspice
    Waveform sine = read_waveform("tests/cases/meas/sine_4ghz.txt", {"outp", "outn"});
    check::that(sine.time.size() == 248, "wave: ngspice file has 248 rows");
    check::near(sine.time.back(), 1.2e-9, 1e-21, "wave: ngspice file ends at 1.2 ns");
}
