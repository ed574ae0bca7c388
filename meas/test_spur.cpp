// ============================================================================
// test_spur.cpp  tests of the reference tone and sideband
// ============================================================================
#include "check.hpp"
#include "cli.hpp"
#include "spur.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>

namespace {

const double pi   = 3.14159265358979323846;
const double fref = 125e6;

struct Record {
    std::vector<double> time;
    std::vector<double> value;
};

// Uneven steps of 3, 7 and 11 ps like a transient's, with a repeated point
Record record(const std::function<double(double)>& signal, double length)
{
    const double steps[] = {3e-12, 7e-12, 11e-12};
    Record r;
    double t = 0;
    for (int k = 0; t <= length; ++k) {
        r.time.push_back(t);
        r.value.push_back(signal(t));
        if (k == 40) {
            r.time.push_back(t);
            r.value.push_back(signal(t));
        }
        t += steps[k % 3];
    }
    return r;
}

double decibels(double ratio)
{
    return 20 * std::log10(ratio);
}

std::string wave_text(const Record& r)
{
    std::string text = " time            v(vtune)       \n";
    char row[64];
    for (std::size_t k = 0; k < r.time.size(); ++k) {
        std::snprintf(row, sizeof row, " %.12e  %.12e\n", r.time[k], r.value[k]);
        text += row;
    }
    return text;
}

using check::Result;
using check::call;
using check::figure;

}  // namespace

void spur_tests()
{
    const double period = 1 / fref;

    // Known tone with its second and third harmonics, 2 mV at f_ref
    auto ripple = [](double t) {
        return 0.9 + 2e-3 * std::cos(2 * pi * fref * t + 0.7) + 1e-3 * std::cos(4 * pi * fref * t)
                   + 0.5e-3 * std::sin(6 * pi * fref * t);
    };
    Record tone = record(ripple, 8.2 * period);
    Tone found = reference_tone(tone.time, tone.value, fref, 1.3 * period, 5);
    check::near(decibels(found.amplitude / 2e-3), 0.0, 0.1, "spur: 2 mV tone within 0.1 dB");
    check::near(found.amplitude, 2e-3, 2e-6, "spur: 2 mV tone within 0.1 %");
    check::near(found.drift, 0.0, 1e-3, "spur: no drift found in a periodic record");

    // The same tone on a ramp of 5 mV over the record
    Record ramp = record([&](double t) { return ripple(t) + 5e-3 * t / (8.2 * period); }, 8.2 * period);
    found = reference_tone(ramp.time, ramp.value, fref, 1.3 * period, 5);
    check::near(decibels(found.amplitude / 2e-3), 0.0, 0.1, "spur: tone on a ramp within 0.1 dB");
    check::near(found.drift, 5e-3 / (8.2 * period), 1e2, "spur: ramp slope found");

    // A record 5.37 tone periods long: five whole periods are taken
    Record part = record(ripple, 5.37 * period);
    found = reference_tone(part.time, part.value, fref, 0.0, 5);
    check::near(decibels(found.amplitude / 2e-3), 0.0, 0.1, "spur: partial last period left out");

    // A tone a quarter of a bin off f_ref, above and below, reads within 1 dB
    for (double offset : {0.25, -0.25}) {
        double f = fref * (1 + offset / 6);
        Record off = record([&](double t) { return 0.9 + 2e-3 * std::sin(2 * pi * f * t); }, 7 * period);
        double level = decibels(reference_tone(off.time, off.value, fref, 0.5 * period, 6).amplitude / 2e-3);
        check::that(level > -1.0 && level < 0.1, "spur: tone a quarter bin off within 1 dB ("
                                                 + std::to_string(level) + " dB)");
    }

    // Harmonics alone and a ramp leave nothing at f_ref
    Record none = record([](double t) {
        return 0.9 + 1e-3 * std::cos(4 * pi * fref * t) + 0.5e-3 * std::cos(6 * pi * fref * t) + 2e5 * t;
    }, 6 * period);
    found = reference_tone(none.time, none.value, fref, 0.25 * period, 4);
    check::that(found.amplitude < 1e-9, "spur: no tone reads over 120 dB below the harmonics");

    // Narrowband FM: 150 MHz/V, 2 mV at 125 MHz is beta 2.4e-3, -58.42 dBc
    check::near(sideband_dbc(2e-3, 150e6, fref), 20 * std::log10(1.2e-3), 1e-9, "spur: sideband of a known tone");
    check::near(sideband_dbc(4e-3, 150e6, fref) - sideband_dbc(2e-3, 150e6, fref), 6.0206, 1e-3,
                "spur: twice the ripple is 6 dB more");
    check::near(sideband_dbc(2e-3, 150e6, 2 * fref) - sideband_dbc(2e-3, 150e6, fref), -6.0206, 1e-3,
                "spur: twice f_ref is 6 dB less");
    check::fails([] { sideband_dbc(2e-3, -150e6, fref); }, "spur: negative K_VCO fails");
    check::fails([] { sideband_dbc(0.0, 150e6, fref); }, "spur: zero tone fails");

    // Short, disordered or one-period records fail
    check::fails([&] { reference_tone(tone.time, tone.value, fref, 1.3 * period, 7); },
                 "spur: fewer periods than asked fails");
    check::fails([&] { reference_tone(tone.time, tone.value, fref, -1e-9, 2); },
                 "spur: start before the record fails");
    check::fails([&] { reference_tone(tone.time, tone.value, fref, 0.0, 1); }, "spur: one period fails");
    Record back = tone;
    std::swap(back.time[100], back.time[101]);
    check::fails([&] { reference_tone(back.time, back.value, fref, 0.0, 4); }, "spur: time going back fails");

    // Command line on a file, then garbled and short files
    std::string good = check::scratch_file("spur_tone.txt", wave_text(tone));
    Result result = call({"spur", "--file", good, "--signal", "v(vtune)", "--fref", "125e6",
                          "--from", "1.04e-8", "--periods", "5", "--kvco", "150e6"});
    check::that(result.status == 0, "spur cli: tone file accepted");
    check::near(figure(result.out, "amplitude_v"), 2e-3, 2e-6, "spur cli: amplitude");
    check::near(figure(result.out, "spur_dbc"), 20 * std::log10(1.2e-3), 0.01, "spur cli: sideband");
    result = call({"spur", "--file", good, "--signal", "v(vtune)", "--fref", "125e6", "--from", "0",
                   "--periods", "4"});
    check::that(result.status == 0 && std::isnan(figure(result.out, "spur_dbc")),
                "spur cli: no sideband without K_VCO");

    std::string garbled = wave_text(tone);
    garbled.replace(garbled.find('\n', 400) + 1, 4, " 1.x");
    std::vector<std::pair<std::string, std::vector<std::string>>> bad = {
        {"garbled file", {"--file", check::scratch_file("spur_garbled.txt", garbled), "--signal", "v(vtune)"}},
        {"missing file", {"--file", "tests/cases/meas/absent.txt", "--signal", "v(vtune)"}},
        {"missing column", {"--file", good, "--signal", "v(vctrl)"}},
        {"short file", {"--file", check::scratch_file("spur_short.txt", wave_text(record(ripple, 2.5 * period))),
                        "--signal", "v(vtune)"}},
    };
    for (auto& [what, args] : bad) {
        args.insert(args.begin(), "spur");
        for (const char* extra : {"--fref", "125e6", "--from", "0", "--periods", "4", "--kvco", "150e6"})
            args.push_back(extra);
        Result failed = call(args);
        check::that(failed.status != 0 && failed.out.empty() && !failed.err.empty(),
                    "spur cli: " + what + " fails with a message");
    }
    Result no_fref = call({"spur", "--file", good, "--signal", "v(vtune)", "--from", "0", "--periods", "4"});
    check::that(no_fref.status != 0 && !no_fref.err.empty(), "spur cli: missing --fref fails");
}
