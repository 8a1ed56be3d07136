// Loop model tests

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "channels.h"
#include "loop.h"
#include "params.h"
#include "readers.h"
#include "supply.h"

using namespace haisnap;

namespace {

int passed = 0;
int failed = 0;

void check(const std::string& name, bool ok, const std::string& detail = "") {
  if (ok) {
    passed++;
    std::printf("pass  %s\n", name.c_str());
  } else {
    failed++;
    std::printf("FAIL  %s%s%s\n", name.c_str(), detail.empty() ? "" : ": ", detail.c_str());
  }
  std::fflush(stdout);
}

template <typename Error>
void expect_error(const std::string& name, const std::function<void()>& action) {
  try {
    action();
    check(name, false, "no error raised");
  } catch (const Error& error) {
    check(name, true);
  } catch (const std::exception& error) {
    check(name, false, std::string("wrong error: ") + error.what());
  }
}

std::string text(double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return buffer;
}

std::string read_file(const std::string& path) {
  std::ifstream file(path);
  std::stringstream content;
  content << file.rdbuf();
  return content.str();
}

// Replace or drop one entry of a parameter text
std::string edit(const std::string& original, const std::string& name, const std::string& line) {
  std::istringstream lines(original);
  std::string out, current;
  while (std::getline(lines, current)) {
    if (current.rfind(name + " ", 0) == 0) {
      if (!line.empty()) out += line + "\n";
    } else {
      out += current + "\n";
    }
  }
  return out;
}

// Phase record: white time error plus one phase tone at a given sideband level
constexpr double kSample = 48e6;
constexpr double kCarrier = 2.44e9;

std::vector<double> tone_record(size_t n, double white_s, double dbc, double tone_hz, uint64_t seed) {
  std::mt19937_64 random(seed);
  std::normal_distribution<double> normal(0.0, 1.0);
  double beta = 2 * std::pow(10.0, dbc / 20);
  double amplitude = beta / (2 * M_PI * kCarrier);
  std::vector<double> record(n);
  for (size_t i = 0; i < n; i++)
    record[i] = white_s * normal(random) + amplitude * std::sin(2 * M_PI * tone_hz * i / kSample + 0.3);
  return record;
}

void test_readers() {
  // Jitter and spur of a known record
  double white = 1e-12;
  double tone_hz = 1.0004e6;   // between bins on purpose
  auto record = tone_record(48000, white, -35, tone_hz, 7);
  double beta = 2 * std::pow(10.0, -35 / 20.0);
  double tone_rms = beta / (2 * M_PI * kCarrier) / std::sqrt(2.0);
  double expected = std::sqrt(white * white * (10e6 - 10e3) / (kSample / 2) + tone_rms * tone_rms);
  double jitter = integrated_jitter(record, kSample, 10e3, 10e6);
  check("jitter of white noise and a -35 dBc tone within 3%", std::fabs(jitter / expected - 1) < 0.03,
        text(jitter * 1e12) + " ps against " + text(expected * 1e12) + " ps");

  Tone tone = largest_tone(record, kSample, kCarrier, 100e3);
  check("spur of a -35 dBc tone within 0.2 dB", std::fabs(tone.dbc + 35) < 0.2, text(tone.dbc) + " dBc");
  check("spur frequency within one bin", std::fabs(tone.frequency_hz - tone_hz) <= kSample / 48000,
        text(tone.frequency_hz) + " Hz");

  // Twice the white jitter alone must read twice
  auto quiet = tone_record(48000, white, -200, tone_hz, 8);
  auto loud = tone_record(48000, 2 * white, -200, tone_hz, 8);
  double ratio = integrated_jitter(loud, kSample, 10e3, 10e6) / integrated_jitter(quiet, kSample, 10e3, 10e6);
  check("jitter scales with the noise", std::fabs(ratio - 2) < 0.01, text(ratio));

  // White time error of sigma sampled at fs reads L = (2 pi fc sigma)^2 / fs, flat
  {
    auto white_only = tone_record(48000, white, -200, tone_hz, 12);
    double expected_dbc = 10 * std::log10(std::pow(2 * M_PI * kCarrier * white, 2) / kSample);
    auto density = phase_noise_density(white_only, kSample, kCarrier, 10e3, 10e6, 10);
    double worst = 0;
    for (const auto& point : density)
      if (point.frequency_hz > 1e6) worst = std::max(worst, std::fabs(point.dbc_hz - expected_dbc));
    check("phase noise of white jitter flat at its level within 1 dB above 1 MHz", !density.empty() && worst < 1,
          text(worst) + " dB off " + text(expected_dbc) + " dBc/Hz");
    expect_error<RecordError>("phase noise of a truncated record fails", [&] {
      phase_noise_density(std::vector<double>(white_only.begin(), white_only.begin() + 5000), kSample, kCarrier,
                          10e3, 10e6, 10);
    });
  }

  // A tone outside the band adds nothing to the jitter
  auto outside = tone_record(48000, 0, -35, 15e6, 9);
  double out_of_band = integrated_jitter(outside, kSample, 10e3, 10e6);
  check("jitter leaves out a tone above the band", out_of_band < 0.01 * tone_rms, text(out_of_band * 1e12) + " ps");

  // Coherent part of a ripple record: 5 ps at 5 MHz and 1 ps at 10 MHz under 1 ps of noise
  {
    double rate = 16 * 48e6;
    std::mt19937_64 random(11);
    std::normal_distribution<double> normal(0.0, 1.0);
    std::vector<double> ripple;
    for (int i = 0; i < 32000; i++) {
      double x = 2 * M_PI * 5e6 * i / rate;
      ripple.push_back(5e-12 * std::sin(x) + 1e-12 * std::cos(2 * x) + 1e-12 * normal(random));
    }
    double low = 1, high = -1;
    for (int k = 0; k < 10000; k++) {
      double x = 2 * M_PI * k / 10000.0;
      double value = 5e-12 * std::sin(x) + 1e-12 * std::cos(2 * x);
      low = std::min(low, value);
      high = std::max(high, value);
    }
    double pp = coherent_peak_to_peak(ripple, rate, 5e6, 5);
    check("coherent peak-to-peak of a known ripple within 2%", std::fabs(pp / (high - low) - 1) < 0.02,
          text(pp * 1e12) + " ps against " + text((high - low) * 1e12) + " ps");
    expect_error<RecordError>("coherent part of a truncated record fails", [&] {
      coherent_peak_to_peak(std::vector<double>(ripple.begin(), ripple.begin() + 100), rate, 5e6, 5);
    });
  }

  // Settling of a known exponential: 1 MHz decaying with 5 us reaches 20 kHz at 5 ln 50 us
  std::vector<double> times, values;
  double start = 3e-6;
  for (int i = 0; i < 48 * 60; i++) {
    double t = i / kSample;
    times.push_back(t);
    values.push_back(t < start ? 1e6 : 1e6 * std::exp(-(t - start) / 5e-6) * (i % 2 ? 1 : -1));
  }
  double settled = settling_time(times, values, 20e3, start, 2e-6);
  double known = 5e-6 * std::log(50.0);
  check("settling time of a known decay within 0.05 us", std::fabs(settled - known) < 0.05e-6,
        text(settled * 1e6) + " us against " + text(known * 1e6) + " us");

  // A late excursion moves the settling time to after it
  auto bumped = values;
  bumped[48 * 40] = 30e3;
  double later = settling_time(times, bumped, 20e3, start, 2e-6);
  check("settling waits for a late excursion", std::fabs(later - (times[48 * 40 + 1] - start)) < 1e-9,
        text(later * 1e6) + " us");

  // Average frequency of a straight phase ramp
  std::vector<long double> phase;
  for (int i = 0; i < 200; i++) phase.push_back(1.25e9L * i / kSample);
  auto average = average_frequency(phase, kSample, 48, 2.0);
  check("average frequency of a ramp", std::fabs(average.back() - 2.5e9) < 1e-3, text(average.back()));

  // Worst-channel picks with unequal values in both orders
  check("highest pick, larger first", pick_highest({3.0, 1.0, 2.0}) == 0);
  check("highest pick, larger last", pick_highest({1.0, 2.0, 3.0}) == 2);
  check("lowest pick, smaller first", pick_lowest({1.0, 3.0, 2.0}) == 0);
  check("lowest pick, smaller last", pick_lowest({3.0, 2.0, 1.0}) == 2);
  check("farthest in ratio, low side first", pick_farthest_ratio({490.0, 700.0}, 600.0) == 0);
  check("farthest in ratio, low side last", pick_farthest_ratio({700.0, 490.0}, 600.0) == 1);
  check("farthest in ratio, high side wins", pick_farthest_ratio({300.0, 1300.0}, 600.0) == 1);
  check("farthest in ratio, high side loses", pick_farthest_ratio({1100.0, 300.0}, 600.0) == 1);

  // Missing, truncated or garbled records must fail
  expect_error<RecordError>("jitter of an empty record fails", [] { integrated_jitter({}, kSample, 10e3, 10e6); });
  expect_error<RecordError>("jitter of a truncated record fails", [&] {
    integrated_jitter(std::vector<double>(record.begin(), record.begin() + 5000), kSample, 10e3, 10e6);
  });
  expect_error<RecordError>("jitter of a record with NaN fails", [&] {
    auto broken = record;
    broken[100] = NAN;
    integrated_jitter(broken, kSample, 10e3, 10e6);
  });
  expect_error<RecordError>("spur of an empty record fails", [] { largest_tone({}, kSample, kCarrier, 100e3); });
  expect_error<RecordError>("spur of a truncated record fails", [&] {
    largest_tone(std::vector<double>(record.begin(), record.begin() + 1000), kSample, kCarrier, 100e3);
  });
  expect_error<RecordError>("settling of an empty record fails", [] { settling_time({}, {}, 20e3, 0, 1e-6); });
  expect_error<RecordError>("settling of a record that never settles fails", [&] {
    settling_time(times, std::vector<double>(times.size(), 1e6), 20e3, 0, 1e-6);
  });
  expect_error<RecordError>("settling of a record cut short fails", [&] {
    size_t cut = static_cast<size_t>((start + known + 0.5e-6) * kSample);
    settling_time(std::vector<double>(times.begin(), times.begin() + cut),
                  std::vector<double>(values.begin(), values.begin() + cut), 20e3, start, 2e-6);
  });
  expect_error<RecordError>("settling with unequal lengths fails", [&] {
    settling_time(times, std::vector<double>(values.begin(), values.end() - 1), 20e3, start, 2e-6);
  });
  expect_error<RecordError>("a pick from no values fails", [] { pick_highest({}); });
}

void test_parameters(const std::string& cases) {
  std::string path = cases + "/model_tt.param";
  std::string original = read_file(path);
  check("example parameter file exists", !original.empty(), path);
  try {
    Parameters parameters = read_parameters(path);
    check("example parameter file reads", parameters.corner == "tt" && parameters.logic_fcw == 13325653);
  } catch (const std::exception& error) {
    check("example parameter file reads", false, error.what());
  }

  auto rejects = [&](const std::string& name, const std::string& changed, const std::string& mention) {
    try {
      parse_parameters(changed, "edited");
      check(name, false, "accepted");
    } catch (const ParameterError& error) {
      std::string message = error.what();
      check(name, message.find(mention) != std::string::npos, message);
    }
  };
  rejects("missing entry fails", edit(original, "dtc.offset_s", ""), "dtc.offset_s");
  rejects("unknown entry fails", original + "dtc.gain = 3\n", "dtc.gain");
  rejects("duplicate entry fails", original + "vdd_v = 1.2\n", "vdd_v");
  rejects("short array fails", edit(original, "dco.c_coarse_f", "dco.c_coarse_f = 1e-15 2e-15"), "dco.c_coarse_f");
  rejects("garbled number fails", edit(original, "fref_hz", "fref_hz = 48e6x"), "fref_hz");
  rejects("line without a value fails", edit(original, "fref_hz", "fref_hz 48e6"), "=");
  rejects("fractional code fails", edit(original, "logic.p_gain", "logic.p_gain = 8.5"), "logic.p_gain");
  rejects("empty file fails", "", "missing");
}

void test_loop(const std::string& cases) {
  Parameters parameters = read_parameters(cases + "/model_tt.param");
  Supply quiet(parameters.vdd_v);
  Dco dco(parameters, quiet, 1);

  // The trimmed capacitance meets the lock frequency at the lock codes
  BankCodes lock{parameters.logic_coarse, parameters.logic_medium, parameters.dco_lock_fine_i, 64};
  check("DCO meets the lock frequency", std::fabs(dco.frequency(lock) - parameters.dco_lock_freq_hz) < 1,
        text(dco.frequency(lock)));
  BankCodes up = lock;
  up.fine_i += 1;
  double step = dco.frequency(lock) - dco.frequency(up);
  check("a fine_i code lowers the DCO by about 20 kHz", step > 18e3 && step < 22e3, text(step));

  // Settling-run start: 20 ps lead, lock within the run
  auto channel = make_channel(parameters, dco, parameters.logic_fcw / double(1 << 19) * 2 * parameters.fref_hz);
  LoopSettings settings;
  settings.place = true;
  Tdc tdc(parameters, 1);
  settings.place_interval_s = tdc.centre(parameters.logic_lock_code) + 20e-12;
  Loop loop(parameters, settings, channel);
  loop.run(72);
  const auto& records = loop.records();
  double first = NAN;
  for (const auto& r : records)
    if (r.cycle == settings.acquire_edge) first = r.phase_error_s;
  check("step starts 20 ps late", std::fabs(first - 20e-12) < 1e-15, text(first * 1e12) + " ps");
  check("step locks within 1.5 us", !records.empty() && records.back().lock);
  check("step ends within 3 ps", !records.empty() && std::fabs(records.back().phase_error_s) < 3e-12,
        text(records.back().phase_error_s * 1e12) + " ps");
  check("step ends within 20 kHz", !records.empty() && std::fabs(records.back().freq_error_hz) < 20e3,
        text(records.back().freq_error_hz) + " Hz");
  check("no DTC code outside the thermometer", loop.bad_dtc_codes() == 0);

  // The first PHE reads the lead, in CKVD2 periods, to within a TDC step plus the dither
  double phe = NAN;
  for (const auto& r : records)
    if (r.cycle == settings.acquire_edge) phe = r.phe_cycles * loop.ckvd2_period();
  check("first PHE reads the 20 ps lead", std::fabs(phe - 20e-12) < 1.5 * tdc.step(), text(phe * 1e12) + " ps");

  // An open loop never locks
  auto open = channel;
  open.presets.loop_on = false;
  Loop held(parameters, settings, open);
  held.run(200);
  bool ever = false;
  for (const auto& r : held.records()) ever = ever || r.lock;
  check("open loop never locks", !ever);

  // A DCO late by one more TDC step reads one step more PHE, so the sign is right
  // Both starts stay inside the TDC range, which a 20 ps lead already leaves.
  auto first_phe = [&](double interval) {
    LoopSettings placed = settings;
    placed.place_interval_s = interval;
    Loop start(parameters, placed, channel);
    start.run(settings.acquire_edge + 1);
    return start.records().back().phe_cycles * start.ckvd2_period();
  };
  double centre = tdc.centre(parameters.logic_lock_code);
  double difference = first_phe(centre + tdc.step()) - first_phe(centre);
  check("one step later reads one step more", std::fabs(difference - tdc.step()) < 0.5 * tdc.step(),
        text(difference * 1e12) + " ps");
}

void test_front_end(const std::string& cases, const std::string& cli, const std::string& scratch) {
  // A missing parameter file and an unknown option must fail
  std::string missing = cli + " step --params " + scratch + "/absent.param --record " + scratch + "/absent.txt > " +
                        scratch + "/absent.log 2>&1";
  check("front end fails without its parameter file", std::system(missing.c_str()) != 0);
  std::string unknown = cli + " step --params " + cases + "/model_tt.param --bogus 1 > " + scratch +
                        "/unknown.log 2>&1";
  check("front end fails on an unknown option", std::system(unknown.c_str()) != 0);

  // step writes its record and prints its figures
  std::string record = scratch + "/step_record.txt";
  std::string log = scratch + "/step.log";
  std::string run = cli + " step --params " + cases + "/model_tt.param --record " + record + " > " + log + " 2>&1";
  int status = std::system(run.c_str());
  std::string output = read_file(log);
  check("front end step runs", status == 0, output);
  check("front end step prints its figures", output.find("step_first_phase_error_ps = 20.000") != std::string::npos);
  std::string content = read_file(record);
  int lines = 0;
  for (char c : content) lines += c == '\n';
  check("front end step record has 71 cycles and a header", lines == 72, std::to_string(lines) + " lines");

  // supply keeps lock under 10 mV of ripple at 5 MHz and reports it
  std::string supply_log = scratch + "/supply.log";
  std::string supply = cli + " supply --params " + cases + "/model_tt.param --ripple-mv 10 > " + supply_log + " 2>&1";
  status = std::system(supply.c_str());
  output = read_file(supply_log);
  check("front end supply runs", status == 0, output);
  check("front end supply holds lock over the measured cycles under 10 mV",
        output.find("supply_lock_held_pct = 100.0") != std::string::npos, output);

  // supply runs each channel of a list at each ripple phase, and refuses a bad list
  std::string list_log = scratch + "/supply_list.log";
  std::string list = cli + " supply --params " + cases + "/model_tt.param --channel 2380,2440,2500 --ripple-phases 4 > " +
                     list_log + " 2>&1";
  status = std::system(list.c_str());
  output = read_file(list_log);
  check("front end supply runs a channel list at four ripple phases", status == 0, output);
  check("front end supply counts 12 runs", output.find("supply_runs = 12\n") != std::string::npos, output);
  check("front end supply names the ripple phase of each run",
        output.find("channel 2500, ripple at 270 deg:") != std::string::npos, output);
  std::string bad = cli + " supply --params " + cases + "/model_tt.param --channel 2440,bogus > " + scratch +
                    "/supply_bad.log 2>&1";
  check("front end supply fails on a bad channel in its list", std::system(bad.c_str()) != 0);
  std::string none = cli + " supply --params " + cases + "/model_tt.param --ripple-phases 0 > " + scratch +
                     "/supply_none.log 2>&1";
  check("front end supply fails on no ripple phase", std::system(none.c_str()) != 0);
  std::string many = cli + " supply --params " + cases + "/model_tt.param --channel 2380,2500 --record " + scratch +
                     "/supply_many.txt > " + scratch + "/supply_many.log 2>&1";
  check("front end supply refuses a record of several runs", std::system(many.c_str()) != 0);
}

// The supply's integral, which the DCO's phase takes, must match its
// deviation at any ripple phase
void test_supply() {
  Supply supply(1.2, 0.01, 5e6, 1.0);
  double t_end = 0.37e-6, sum = 0;
  int steps = 100000;
  double dt = t_end / steps;
  for (int i = 0; i < steps; i++) sum += supply.deviation((i + 0.5) * dt) * dt;
  double integral = static_cast<double>(supply.deviation_integral(t_end));
  check("supply integral matches its deviation with a ripple phase", std::fabs(integral - sum) < 1e-6 * 0.01 / 5e6,
        text(integral) + " against " + text(sum));
  check("supply deviation starts at the ripple phase", std::fabs(supply.deviation(0) - 0.01 * std::sin(1.0)) < 1e-12);
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 4) {
    std::fprintf(stderr, "usage: test_model CASES_DIR FRONT_END SCRATCH_DIR\n");
    return 2;
  }
  std::printf("test_model: readers\n");
  test_readers();
  std::printf("test_model: parameter file\n");
  test_parameters(argv[1]);
  std::printf("test_model: loop\n");
  test_loop(argv[1]);
  std::printf("test_model: front end\n");
  std::printf("test_model: supply\n");
  test_supply();
  test_front_end(argv[1], argv[2], argv[3]);
  std::printf("%d passed, %d failed\n", passed, failed);
  return failed ? 1 : 0;
}
