// haisnap loop model front end

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "channels.h"
#include "loop.h"
#include "params.h"
#include "readers.h"

using namespace haisnap;

namespace {

constexpr double kBandwidthTargetHz = 600e3;
constexpr double kJitterLowHz = 10e3;
constexpr double kJitterHighHz = 10e6;

class UsageError : public std::runtime_error {
public:
  using std::runtime_error::runtime_error;
};

void say(const std::string& message) {
  std::cout << "model: " << message << std::endl;
}

void figure(const std::string& name, double value, int digits = 3) {
  std::printf("%s = %.*f\n", name.c_str(), digits, value);
  std::fflush(stdout);
}

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

std::string mhz(double hz) {
  char text[32];
  std::snprintf(text, sizeof text, "%.0f", hz / 1e6);
  return text;
}

// Options as --name value pairs, each read at most once and all of them known
class Options {
public:
  Options(int argc, char** argv, int first, const std::map<std::string, std::string>& defaults)
      : values_(defaults) {
    for (int i = first; i < argc; i += 2) {
      std::string name = argv[i];
      if (name.rfind("--", 0) != 0) throw UsageError("expected an option, got '" + name + "'");
      name = name.substr(2);
      if (!values_.count(name)) throw UsageError("unknown option --" + name);
      if (i + 1 >= argc) throw UsageError("--" + name + " needs a value");
      if (!given_.insert(name).second) throw UsageError("--" + name + " is given twice");
      values_[name] = argv[i + 1];
    }
  }

  std::string text(const std::string& name) const { return values_.at(name); }
  bool given(const std::string& name) const { return given_.count(name) > 0; }

  double number(const std::string& name) const {
    const std::string& word = values_.at(name);
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0' || !std::isfinite(value)) throw UsageError("--" + name + ": '" + word + "' is no number");
    return value;
  }

  int whole(const std::string& name) const {
    double value = number(name);
    if (value != std::floor(value)) throw UsageError("--" + name + " must be a whole number");
    return static_cast<int>(value);
  }

private:
  std::map<std::string, std::string> values_;
  std::set<std::string> given_;
};

// Channels named by --channel: a comma-separated list of all, preset and
// frequencies in MHz
std::vector<ChannelName> chosen_channels(const std::string& choice, const Parameters& parameters) {
  std::vector<ChannelName> list;
  size_t start = 0;
  while (true) {
    size_t comma = choice.find(',', start);
    std::string item = choice.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
    if (item == "all") {
      auto every = every_channel();
      list.insert(list.end(), every.begin(), every.end());
    } else if (item == "preset") {
      list.push_back({"preset", parameters.logic_fcw / double(1 << 19) * 2 * parameters.fref_hz});
    } else {
      char* end = nullptr;
      double value = std::strtod(item.c_str(), &end);
      if (item.empty() || *end != '\0' || value < 2300 || value > 2600)
        throw UsageError("--channel takes all, preset or a frequency in MHz, or a list of them, not '" + item + "'");
      list.push_back({"channel", value * 1e6});
    }
    if (comma == std::string::npos) break;
    start = comma + 1;
  }
  return list;
}

struct Built {
  Channel channel;
  double frequency_hz;
};

Built build_channel(const Parameters& parameters, double frequency_hz) {
  Supply quiet(parameters.vdd_v);
  Dco dco(parameters, quiet, 1);
  return {make_channel(parameters, dco, frequency_hz), frequency_hz};
}

void write_record(const std::string& path, const Loop& loop) {
  std::ofstream file(path);
  if (!file) throw std::runtime_error("cannot write " + path);
  file << "# cycle t_fref_s phe_cycles phase_error_s freq_error_hz fine_i fine_p dtc_cells dtc_fine tdc_code phv "
          "interval_s fref_to_edge_s edge_index lock edge_error_s\n";
  char line[400];
  for (const auto& r : loop.records()) {
    std::snprintf(line, sizeof line, "%d %.15Le %.6f %.6e %.4f %d %d %d %d %d %d %.6e %.6e %.0Lf %d %.6e\n", r.cycle,
                  r.t_fref, r.phe_cycles, r.phase_error_s, r.freq_error_hz, r.fine_i, r.fine_p, r.dtc_cells,
                  r.dtc_fine, r.tdc_code, r.phv, r.interval_s, r.fref_to_edge_s, r.edge_index, r.lock ? 1 : 0, r.edge_error_s);
    file << line;
  }
  if (!file) throw std::runtime_error("cannot write " + path);
}

// Settling run start: preset codes, reference leading at the acquiring cycle
int run_step(const Parameters& parameters, const Options& options) {
  double start = cpu_seconds();
  LoopSettings settings;
  settings.acquire_edge = options.whole("acquire-edge");
  settings.first_ckr_edge = options.whole("first-ckr-edge");
  settings.place = true;
  Built built = build_channel(parameters, parameters.logic_fcw / double(1 << 19) * 2 * parameters.fref_hz);
  if (options.given("fine-i-init")) {
    built.channel.presets.fine_i_init = options.whole("fine-i-init");
    built.channel.codes.fine_i = built.channel.presets.fine_i_init;
  }
  int cycles = options.whole("cycles");
  if (cycles <= settings.acquire_edge + 1) throw UsageError("--cycles must run past the acquiring edge");

  // Aim at the lock point plus the lead, or take the run's own first interval
  Tdc tdc(parameters, 1);
  double lock_interval = tdc.centre(parameters.logic_lock_code);
  settings.place_interval_s = options.given("first-interval-ps") ? options.number("first-interval-ps") * 1e-12
                                                                  : lock_interval + options.number("lead-ps") * 1e-12;
  say("step on fcw " + std::to_string(built.channel.fcw) + ", fine_i preset " +
      std::to_string(built.channel.presets.fine_i_init) + ", acquiring at FREF edge " +
      std::to_string(settings.acquire_edge) + ", first interval " + std::to_string(settings.place_interval_s * 1e12) +
      " ps against the lock point " + std::to_string(lock_interval * 1e12) + " ps");

  Loop loop(parameters, settings, built.channel);
  loop.run(cycles);
  loop.rebuild_edge_errors();
  write_record(options.text("record"), loop);
  say("wrote " + std::to_string(loop.records().size()) + " cycles to " + options.text("record"));

  const auto& records = loop.records();
  int lock_cycle = -1;
  for (const auto& r : records)
    if (r.lock && lock_cycle < 0) lock_cycle = r.cycle;
  double squares = 0;
  int counted = 0;
  for (const auto& r : records)
    if (r.cycle >= settings.acquire_edge) {
      squares += r.phase_error_s * r.phase_error_s;
      counted++;
    }
  std::printf("corner = %s\n", parameters.corner.c_str());
  figure("step_cycles", static_cast<double>(records.size()), 0);
  double first_error = NAN;
  for (const auto& r : records)
    if (r.cycle == settings.acquire_edge) first_error = r.phase_error_s * 1e12;
  figure("step_first_phase_error_ps", first_error);
  figure("step_rms_phase_error_ps", std::sqrt(squares / std::max(counted, 1)) * 1e12);
  figure("step_final_phase_error_ps", records.back().phase_error_s * 1e12);
  figure("step_final_freq_error_khz", records.back().freq_error_hz / 1e3);
  figure("step_lock_cycle", lock_cycle, 0);
  figure("step_bad_dtc_codes", loop.bad_dtc_codes(), 0);
  figure("cpu_s", cpu_seconds() - start, 2);
  return 0;
}

// Start a channel in lock: nearest codes, no lead, settled for a number of cycles
LoopSettings lock_settings(uint64_t seed) {
  LoopSettings settings;
  settings.place = true;
  settings.seed = seed;
  return settings;
}

// Phase noise of one channel with each source alone, every source, and none
void write_noise_spectrum(const Parameters& parameters, const ChannelName& name, int settle, int cycles,
                          uint64_t seed, const std::string& path) {
  struct Source {
    const char* label;
    bool noisy, dco, dtc, tdc;
  };
  const Source sources[] = {{"total", true, true, true, true},
                            {"dco", true, true, false, false},
                            {"dtc", true, false, true, false},
                            {"tdc", true, false, false, true},
                            {"quantisation", false, false, false, false}};
  Built built = build_channel(parameters, name.frequency_hz);
  Tdc tdc(parameters, 1);

  // Raise a lone source by 20 dB so that it stands clear of the quantisation,
  // which is no additive noise, and take the 20 dB off its density again
  const double raise_db = 20;
  Parameters loud = parameters;
  for (auto& level : loud.dco_phase_noise_dbc_hz) level += raise_db;
  loud.dtc_noise_s_rms *= std::pow(10.0, raise_db / 20);
  loud.tdc_noise_s_rms *= std::pow(10.0, raise_db / 20);

  std::vector<std::vector<DensityPoint>> columns;
  for (const auto& source : sources) {
    bool alone = source.noisy && !(source.dco && source.dtc && source.tdc);
    LoopSettings settings = lock_settings(seed);
    settings.place_interval_s = tdc.centre(parameters.logic_lock_code);
    settings.noisy = source.noisy;
    settings.dco_noise = source.dco;
    settings.dtc_noise = source.dtc;
    settings.tdc_noise = source.tdc;
    Loop loop(alone ? loud : parameters, settings, built.channel);
    loop.run(settle + cycles);
    std::vector<double> record;
    for (const auto& r : loop.records())
      if (r.cycle >= settle) record.push_back(r.phase_error_s);
    auto density = phase_noise_density(record, parameters.fref_hz, name.frequency_hz, kJitterLowHz,
                                       kJitterHighHz, 10);
    if (alone)
      for (auto& point : density) point.dbc_hz -= raise_db;
    columns.push_back(density);
    say(std::string("noise spectrum of ") + name.label() + ": " + source.label + " done");
  }

  std::ofstream file(path);
  if (!file) throw std::runtime_error("cannot write " + path);
  file << "# phase noise in dBc/Hz, a model estimate; dco, dtc and tdc each ran alone 20 dB up and are "
          "given 20 dB down\n";
  file << "# frequency_hz";
  for (const auto& source : sources) file << " " << source.label;
  file << "\n";
  for (size_t i = 0; i < columns[0].size(); i++) {
    char cell[40];
    std::snprintf(cell, sizeof cell, "%.6e", columns[0][i].frequency_hz);
    file << cell;
    for (const auto& column : columns) {
      std::snprintf(cell, sizeof cell, " %.2f", column[i].dbc_hz);
      file << cell;
    }
    file << "\n";
  }
  if (!file) throw std::runtime_error("cannot write " + path);
  say("wrote the phase noise by source to " + path);
}

int run_noise(const Parameters& parameters, const Options& options) {
  double start = cpu_seconds();
  auto channels = chosen_channels(options.text("channel"), parameters);
  int settle = options.whole("settle-cycles");
  int cycles = options.whole("cycles");
  uint64_t seed = static_cast<uint64_t>(options.whole("seed"));

  // Split the noise of a single channel by its sources and stop
  if (options.given("spectrum")) {
    if (channels.size() != 1) throw UsageError("--spectrum takes a single channel");
    write_noise_spectrum(parameters, channels[0], settle, cycles, seed, options.text("spectrum"));
    figure("cpu_s", cpu_seconds() - start, 2);
    return 0;
  }
  std::vector<double> jitter, spur, spur_offset;

  for (const auto& name : channels) {
    Built built = build_channel(parameters, name.frequency_hz);
    Tdc tdc(parameters, 1);

    // Noisy record for the jitter
    LoopSettings settings = lock_settings(seed);
    settings.noisy = true;
    settings.place_interval_s = tdc.centre(parameters.logic_lock_code);
    Loop noisy(parameters, settings, built.channel);
    noisy.run(settle + cycles);
    std::vector<double> record;
    bool locked = true;
    for (const auto& r : noisy.records())
      if (r.cycle >= settle) {
        record.push_back(r.phase_error_s);
        locked = locked && r.lock;
      }
    double rms = integrated_jitter(record, parameters.fref_hz, kJitterLowHz, kJitterHighHz);

    // Noiseless record with the preset K and R for the fractional spur
    settings.noisy = false;
    Loop quiet(parameters, settings, built.channel);
    quiet.run(settle + cycles);
    std::vector<double> clean;
    for (const auto& r : quiet.records())
      if (r.cycle >= settle) clean.push_back(r.phase_error_s);
    Tone tone = largest_tone(clean, parameters.fref_hz, name.frequency_hz, 100e3);

    jitter.push_back(rms * 1e12);
    spur.push_back(tone.dbc);
    spur_offset.push_back(tone.frequency_hz);
    char line[200];
    std::snprintf(line, sizeof line, "noise %s: jitter %.3f ps rms, largest tone %.1f dBc at %.3f MHz, lock held %s",
                  name.label().c_str(), rms * 1e12, tone.dbc, tone.frequency_hz / 1e6, locked ? "yes" : "no");
    say(line);
    if (!locked) say("noise " + name.label() + ": lock dropped inside the record");
  }

  size_t worst_jitter = pick_highest(jitter);
  size_t worst_spur = pick_highest(spur);
  std::printf("corner = %s\n", parameters.corner.c_str());
  say("jitter is an estimate from simulated sensitivities (DCO L(f), DTC and TDC noise from the fit), "
      "integrated from 10 kHz to 10 MHz over " + std::to_string(cycles) + " reference cycles");
  figure("jitter_ps", jitter[worst_jitter]);
  figure("jitter_worst_channel_mhz", channels[worst_jitter].frequency_hz / 1e6, 0);
  figure("frac_spur_preset_dbc", spur[worst_spur], 2);
  figure("frac_spur_worst_channel_mhz", channels[worst_spur].frequency_hz / 1e6, 0);
  figure("frac_spur_offset_mhz", spur_offset[worst_spur] / 1e6);
  say("ref_spur_dbc is not given: the model has no path by which FREF reaches the tank, so it has no "
      "reference spur to report, and the phase record, sampled once a reference cycle, cannot show one");
  figure("noise_channels", static_cast<double>(channels.size()), 0);
  figure("cpu_s", cpu_seconds() - start, 2);
  return 0;
}

// Reference-phase to DCO-phase transfer at one frequency, by correlation over whole periods
std::complex<double> transfer_at(const Parameters& parameters, const Channel& channel, double frequency_hz,
                                 double amplitude_s, int settle) {
  double fref = parameters.fref_hz;
  int period_cycles = static_cast<int>(std::lround(fref / frequency_hz));
  int periods = std::max(4, static_cast<int>(std::ceil(8000.0 / period_cycles)));
  int start = settle;
  int cycles = start + periods * period_cycles;
  double exact = fref / period_cycles;

  LoopSettings settings;
  settings.place = true;
  Tdc tdc(parameters, 1);
  settings.place_interval_s = tdc.centre(parameters.logic_lock_code);
  settings.ref_delay_s = amplitude_s;
  settings.ref_shift = [=](int cycle) {
    return cycle < start ? 0.0 : amplitude_s * std::sin(2 * M_PI * exact * (cycle - start) / fref);
  };
  Loop loop(parameters, settings, channel);
  loop.run(cycles + 1);

  std::complex<double> in = 0, out = 0;
  for (const auto& r : loop.records()) {
    if (r.cycle < start || r.cycle >= cycles) continue;
    double angle = 2 * M_PI * exact * (r.cycle - start) / fref;
    std::complex<double> turn = std::polar(1.0, -angle);
    in += settings.ref_shift(r.cycle) * turn;
    out += r.phase_error_s * turn;
  }
  return out / in;
}

int run_transfer(const Parameters& parameters, const Options& options) {
  double start = cpu_seconds();
  auto channels = chosen_channels(options.text("channel"), parameters);
  double amplitude = options.number("amplitude-ps") * 1e-12;
  int settle = options.whole("settle-cycles");
  std::vector<double> grid;
  for (double f = 50e3; f < 4.1e6; f *= std::pow(10.0, 0.1)) grid.push_back(f);

  std::vector<double> bandwidth, peaking;
  for (const auto& name : channels) {
    Built built = build_channel(parameters, name.frequency_hz);
    std::vector<double> gain_db;
    for (double f : grid) gain_db.push_back(20 * std::log10(std::abs(transfer_at(parameters, built.channel, f, amplitude, settle))));

    // Peak and the first fall through -3 dB past it, interpolated in log frequency
    double peak = *std::max_element(gain_db.begin(), gain_db.end());
    double corner = NAN;
    for (size_t i = 1; i < grid.size(); i++)
      if (gain_db[i - 1] >= -3 && gain_db[i] < -3) {
        double x = (-3 - gain_db[i - 1]) / (gain_db[i] - gain_db[i - 1]);
        corner = grid[i - 1] * std::pow(grid[i] / grid[i - 1], x);
        break;
      }
    if (!std::isfinite(corner)) throw RecordError("transfer " + name.label() + ": no -3 dB point on the grid");
    bandwidth.push_back(corner / 1e3);
    peaking.push_back(std::max(peak, 0.0));
    char line[160];
    std::snprintf(line, sizeof line, "transfer %s: bandwidth %.1f kHz, peaking %.2f dB, low-frequency gain %.2f dB",
                  name.label().c_str(), corner / 1e3, peak, gain_db.front());
    say(line);
  }

  size_t farthest = pick_farthest_ratio(bandwidth, kBandwidthTargetHz / 1e3);
  size_t lowest = pick_lowest(bandwidth);
  size_t highest = pick_highest(bandwidth);
  size_t worst_peak = pick_highest(peaking);
  say("bandwidth farthest from 600 kHz on " + channels[farthest].label() + ", lowest on " + channels[lowest].label() +
      ", highest on " + channels[highest].label() + ", peaking worst on " + channels[worst_peak].label());
  std::printf("corner = %s\n", parameters.corner.c_str());
  figure("bandwidth_khz", bandwidth[farthest], 1);
  figure("bandwidth_min_khz", bandwidth[lowest], 1);
  figure("bandwidth_max_khz", bandwidth[highest], 1);
  figure("peaking_db", peaking[worst_peak], 2);
  figure("transfer_channels", static_cast<double>(channels.size()), 0);
  figure("cpu_s", cpu_seconds() - start, 2);
  return 0;
}

// Supply ripple on every chosen channel, at evenly spaced ripple phases
// Where the ripple stands when the loop closes is not under the chip's
// control, so each channel runs at --ripple-phases phases a period apart by
// 360/N degrees, the first at --ripple-degrees.
int run_supply(const Parameters& parameters, const Options& options) {
  double start = cpu_seconds();
  auto channels = chosen_channels(options.text("channel"), parameters);
  int settle = options.whole("settle-cycles");
  int cycles = options.whole("cycles");
  int phases = options.whole("ripple-phases");
  double first_degrees = options.number("ripple-degrees");
  if (phases < 1) throw UsageError("--ripple-phases must be at least 1");
  if (options.given("record") && (channels.size() != 1 || phases != 1))
    throw UsageError("--record takes one channel at one ripple phase");
  std::vector<double> jitter, total, held, lock_from;
  std::vector<std::string> labels;
  int unlocked = 0;
  for (const auto& name : channels) {
    Built built = build_channel(parameters, name.frequency_hz);
    for (int phase = 0; phase < phases; phase++) {
      double degrees = first_degrees + 360.0 * phase / phases;
      Tdc tdc(parameters, 1);
      LoopSettings settings;
      settings.place = true;
      settings.place_interval_s = tdc.centre(parameters.logic_lock_code);
      settings.ripple_v = options.number("ripple-mv") * 1e-3;
      settings.ripple_hz = options.number("ripple-mhz") * 1e6;
      settings.ripple_phase = degrees * M_PI / 180;
      settings.samples_per_cycle = 16;
      Loop loop(parameters, settings, built.channel);
      loop.run(settle + cycles);
      if (options.given("record")) {
        loop.rebuild_edge_errors();
        write_record(options.text("record"), loop);
      }

      // Peak-to-peak of the output's time error once the loop has settled
      // The part coherent with the ripple is the supply-induced jitter, because a
      // noiseless loop still wanders by a few ps with its own quantisation.
      const auto& error = loop.output_error();
      size_t skip = static_cast<size_t>(settle - settings.acquire_edge) * settings.samples_per_cycle;
      if (error.size() <= skip + 16) throw RecordError("supply: the record is shorter than its settling time");
      std::vector<double> settled(error.begin() + skip, error.end());
      double low = *std::min_element(settled.begin(), settled.end());
      double high = *std::max_element(settled.begin(), settled.end());
      double sample_hz = parameters.fref_hz * settings.samples_per_cycle;
      double coherent = coherent_peak_to_peak(settled, sample_hz, settings.ripple_hz, 5);
      jitter.push_back(coherent * 1e12);
      total.push_back((high - low) * 1e12);

      // Read the lock flag over the measured cycles, and where its last rise was
      // A loop that is locked under the ripple must show it on the flag.
      int measured = 0, high_cycles = 0, rise = -1;
      for (const auto& r : loop.records()) {
        if (r.cycle > settle) {
          measured++;
          high_cycles += r.lock ? 1 : 0;
        }
        if (!r.lock) rise = -1;
        else if (rise < 0) rise = r.cycle;
      }
      if (measured == 0) throw RecordError("supply: no cycle past the settling time");
      held.push_back(100.0 * high_cycles / measured);
      lock_from.push_back(rise < 0 ? settle + cycles : rise);
      if (held.back() < 100) unlocked++;

      char label[80];
      std::snprintf(label, sizeof label, "%s, ripple at %.0f deg", name.label().c_str(), degrees);
      labels.push_back(label);
      char line[280];
      std::snprintf(line, sizeof line, "supply %s: %.2f ps peak to peak coherent with the ripple, %.2f ps in all, "
                    "lock high in %.1f%% of %d cycles, held from cycle %d",
                    label, coherent * 1e12, (high - low) * 1e12, held.back(), measured,
                    static_cast<int>(lock_from.back()));
      say(line);
    }
  }
  size_t worst = pick_highest(jitter);
  size_t least_held = 0, latest = 0;
  for (size_t i = 0; i < held.size(); i++) {
    if (held[i] < held[least_held]) least_held = i;
    if (lock_from[i] > lock_from[latest]) latest = i;
  }
  say("worst supply jitter on " + labels[worst] + ", least lock on " + labels[least_held] +
      ", latest lock on " + labels[latest]);
  std::printf("corner = %s\n", parameters.corner.c_str());
  figure("supply_jitter_ps", jitter[worst], 2);
  figure("supply_total_pp_ps", total[worst], 2);
  figure("supply_lock_held_pct", held[least_held], 1);
  figure("supply_lock_from_cycle", lock_from[latest], 0);
  figure("supply_runs", static_cast<double>(held.size()), 0);
  figure("supply_runs_unlocked", unlocked, 0);
  figure("cpu_s", cpu_seconds() - start, 2);
  return 0;
}

// Channel change: presets and band codes of the new channel, with the logic reset as at start-up
// With place set, the DCO phase is put at the lock point in the acquiring cycle, as the settling run
// does, which stands in for the phase load of the band search.
double channel_change(const Parameters& parameters, double from_hz, double to_hz, int before, int after, bool place) {
  Built first = build_channel(parameters, from_hz);
  Built second = build_channel(parameters, to_hz);
  Tdc tdc(parameters, 1);
  double lock_interval = tdc.centre(parameters.logic_lock_code);
  LoopSettings settings;
  settings.place = true;
  settings.place_interval_s = lock_interval;
  Loop loop(parameters, settings, first.channel);
  int change = before;
  loop.run(before + after, [&](Loop& running, int cycle) {
    if (cycle == change) {
      running.change_channel(second.channel);
      running.set_reset(true);
      running.acquire_again(change + settings.acquire_edge, place, lock_interval);
    } else if (cycle == change + 1) {
      running.set_reset(false);
    }
  });

  // Average the frequency over 1 us (48 cycles) against the new target
  std::vector<long double> phase;
  std::vector<double> times;
  for (const auto& r : loop.records())
    if (r.cycle >= change) {
      phase.push_back(r.dco_phase);
      times.push_back(static_cast<double>(r.t_fref));
    }
  int window = static_cast<int>(std::lround(1e-6 * parameters.fref_hz));
  auto average = average_frequency(phase, parameters.fref_hz, window, 2.0);
  std::vector<double> error, ends;
  for (size_t i = 0; i < average.size(); i++) {
    error.push_back(average[i] - to_hz);
    ends.push_back(times[i + window]);
  }
  double t_change = times.front();
  return settling_time(ends, error, 20e3, t_change, 2e-6);
}

int run_channel(const Parameters& parameters, const Options& options) {
  double start = cpu_seconds();
  double from = options.number("from-mhz") * 1e6;
  double to = options.number("to-mhz") * 1e6;
  int before = options.whole("before-cycles");
  int after = options.whole("after-cycles");
  say("the coarse and medium codes of each channel are the nearest codes in the model's own capacitance "
      "model, and the logic is reset on the change, because the logic has no band search yet");
  say("settle_preset_us places the DCO phase at the lock point in the acquiring cycle, standing in for "
      "the band search's phase load; the runs without it are shown for comparison");
  std::vector<double> settle;
  std::vector<std::string> names;
  for (auto [a, b] : {std::pair<double, double>{from, to}, {to, from}}) {
    std::string name = mhz(a) + " to " + mhz(b) + " MHz";
    double seconds = channel_change(parameters, a, b, before, after, true);
    settle.push_back(seconds * 1e6);
    names.push_back(name);
    char line[200];
    std::snprintf(line, sizeof line, "channel %s, phase placed: within 20 kHz (1 us average) %.2f us after the change",
                  name.c_str(), seconds * 1e6);
    say(line);
    try {
      double unplaced = channel_change(parameters, a, b, before, after, false);
      std::snprintf(line, sizeof line, "channel %s, phase as it comes: within 20 kHz %.2f us after the change",
                    name.c_str(), unplaced * 1e6);
    } catch (const RecordError& error) {
      std::snprintf(line, sizeof line, "channel %s, phase as it comes: not settled in %.1f us (%s)", name.c_str(),
                    after / parameters.fref_hz * 1e6, error.what());
    }
    say(line);
  }
  size_t worst = pick_highest(settle);
  say("worst change " + names[worst]);
  std::printf("corner = %s\n", parameters.corner.c_str());
  figure("settle_preset_us", settle[worst], 2);
  figure("cpu_s", cpu_seconds() - start, 2);
  return 0;
}

void usage() {
  std::cerr << "usage: haisnap_model step|noise|transfer|supply|channel --params FILE [options]\n";
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    usage();
    return 2;
  }
  std::string command = argv[1];
  std::map<std::string, std::map<std::string, std::string>> defaults = {
      {"step", {{"params", ""}, {"cycles", "72"}, {"lead-ps", "20"}, {"first-interval-ps", ""},
                {"acquire-edge", "5"}, {"first-ckr-edge", "1"}, {"fine-i-init", ""}, {"record", "model_step.txt"}}},
      {"noise", {{"params", ""}, {"channel", "all"}, {"cycles", "48000"}, {"settle-cycles", "1500"}, {"seed", "1"},
                 {"spectrum", ""}}},
      {"transfer", {{"params", ""}, {"channel", "all"}, {"amplitude-ps", "3"}, {"settle-cycles", "1500"}}},
      {"supply", {{"params", ""}, {"channel", "preset"}, {"ripple-mv", "10"}, {"ripple-mhz", "5"},
                  {"ripple-phases", "1"}, {"ripple-degrees", "0"},
                  {"settle-cycles", "1500"}, {"cycles", "2000"}, {"record", ""}}},
      {"channel", {{"params", ""}, {"from-mhz", "2402"}, {"to-mhz", "2480"}, {"before-cycles", "1500"},
                   {"after-cycles", "3000"}}},
  };
  try {
    auto found = defaults.find(command);
    if (found == defaults.end()) throw UsageError("unknown subcommand '" + command + "'");
    Options options(argc, argv, 2, found->second);
    if (!options.given("params")) throw UsageError("--params is required");
    Parameters parameters = read_parameters(options.text("params"));
    say(command + " at corner " + parameters.corner + " from " + options.text("params"));
    if (command == "step") return run_step(parameters, options);
    if (command == "noise") return run_noise(parameters, options);
    if (command == "transfer") return run_transfer(parameters, options);
    if (command == "supply") return run_supply(parameters, options);
    return run_channel(parameters, options);
  } catch (const UsageError& error) {
    std::cerr << "model: error: " << error.what() << "\n";
    usage();
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "model: error: " << error.what() << "\n";
    return 1;
  }
}
