#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <random>
#include <set>
#include <string>
#include <vector>

#include "Vpll_ctrl.h"
#include "verilated.h"

// MODEL CONSTANTS
static const double REF_PERIOD = 20e-9;
static const double ICP = 24e-6;
static const double R1 = 26e3;
static const double C1 = 30e-12;
// Preset settling of C1 at each level (mid, bottom, top), tail time constants of
// benches/preset.sp at tt (schematic), and the ring's current after enable rises.
static const double PRESET_TAU[3] = {195e-9, 80e-9, 220e-9};
static const double BIAS_DEAD = 0.32e-6;
static const double BIAS_TAU = (1.6e-6 - BIAS_DEAD) / std::log(20.0);
static const double DUTYC_DELAY = 140e-9;   // comparator decision, below the 150 ns allowed
static const double SUBSTEP = 50e-12;
static const int GAIN_CODES = 16;
static const int GAIN_PERMILLE[GAIN_CODES] = {586, 607, 630, 654, 680, 708, 739, 773,
                                              810, 850, 895, 944, 1000, 1063, 1133, 1214};
static const int GAIN_CYCLES = 256;
static const int GAIN_DESIGN_X2000 = 487 * GAIN_CYCLES;
static int firing_offset[17];               // s for each N, from the command line
static const double PRESET_LOW = 0.375;     // bias ladder at tt, volts
static const double PRESET_HIGH = 1.349;

enum { ST_START = 0, ST_SEARCH = 1, ST_ACQUIRE = 5, ST_LOCKED = 6, ST_FAIL = 7 };

// CTRL FIELDS
struct Ctrl {
  int enable = 1, n = 14, bypass = 0, band_override = 0, band = 8;
  int gain_override = 0, gain = 12, trim_override = 0, trim = 16;
  uint32_t word() const {
    return (enable & 1) | ((n & 31) << 1) | ((bypass & 1) << 6) | ((band_override & 1) << 7) |
           ((band & 15) << 8) | ((gain_override & 1) << 12) | ((gain & 15) << 13) |
           ((trim_override & 1) << 17) | ((trim & 31) << 18);
  }
};

// BAND MAP
struct BandMap {
  std::string name;
  std::vector<double> vctrl[16], mhz[16];
  double scale = 1.0;

  double vlo() const { return vctrl[0].front(); }
  double vhi() const { return vctrl[0].back(); }
  double vpre() const { return 0.5 * (vlo() + vhi()); }

  double freq(int band, double v) const {
    const std::vector<double> &x = vctrl[band], &y = mhz[band];
    size_t i = 1;
    while (i + 1 < x.size() && v > x[i]) i++;
    double slope = (y[i] - y[i - 1]) / (x[i] - x[i - 1]);
    return scale * 1e6 * (y[i - 1] + slope * (v - x[i - 1]));
  }
};

static BandMap load_map(const std::string &path, const std::string &name) {
  std::ifstream in(path);
  if (!in) {
    fprintf(stderr, "error: cannot read band map %s\n", path.c_str());
    exit(2);
  }
  BandMap map;
  map.name = name;
  std::string line;
  bool header = false;
  while (std::getline(in, line)) {
    if (line.empty() || line[0] == '#') continue;
    if (!header) {
      if (line != "band,vctrl,f_mhz") {
        fprintf(stderr, "error: %s has header '%s', expected 'band,vctrl,f_mhz'\n", path.c_str(), line.c_str());
        exit(2);
      }
      header = true;
      continue;
    }
    int band;
    double v, f;
    if (sscanf(line.c_str(), "%d,%lf,%lf", &band, &v, &f) != 3 || band < 0 || band > 15) {
      fprintf(stderr, "error: %s has a garbled row '%s'\n", path.c_str(), line.c_str());
      exit(2);
    }
    map.vctrl[band].push_back(v);
    map.mhz[band].push_back(f);
  }
  for (int b = 0; b < 16; b++) {
    if (map.vctrl[b].size() < 2 || map.vctrl[b] != map.vctrl[0]) {
      fprintf(stderr, "error: %s: band %d lacks the common vctrl points\n", path.c_str(), b);
      exit(2);
    }
  }
  return map;
}

// FIRING RULE
static void firing(int n, int k, int &tap, int &sel) {
  n = std::max(n, 1);
  int quarters = k * n + (n >= 12 && n <= 16 ? firing_offset[n] : 0);
  int whole = quarters / 4;
  tap = (whole - 1 + n) % n;
  sel = quarters % 4;
}

// CLOSED LOOP
class Loop {
 public:
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vpll_ctrl> dut;
  BandMap map;
  std::mt19937 rng;

  double t = 0;
  // reference
  double ref_next;
  int ref_level = 0;
  bool ref_running = true;
  // configuration clock
  double reg_period, reg_next;
  int reg_level = 0;
  // ring, divider, filter
  double phase = 0, vc1;
  double rise_at, fall_at;
  int fb_level = 0;
  bool up = false, down = false;
  double slow_limit = 0;        // rail-limited frequency, 0 when off
  bool coincident = false;      // fb edges moved onto the reference edges
  long coincident_edges = 0;
  bool ring_dead = false;       // no fb edges at all
  double enable_time = 0;       // last rise of en, for the ring's bias start-up
  double reset_release = 0;
  int last_en = 0;
  // duty corrector
  double duty_at_16, duty_step, comparator_offset;
  std::vector<std::pair<double, int>> dutyc_queue;

  // bus
  struct Access { bool write; int address; uint32_t data; };
  std::vector<Access> bus;
  int bus_phase = 0;
  uint32_t read_value = 0;
  bool read_done = false;

  // monitors
  long mode_errors = 0, firing_errors = 0, lor_errors = 0, pump_rises = 0;
  std::set<int> n_values, preset_levels;
  long ref_edges = 0, fb_edges = 0;
  double lor_time = -1;
  int last_bypass, last_quarter, last_n, last_trim, last_chop, last_lock, last_lor, last_pump;

  Loop(const BandMap &band_map, unsigned seed, bool dead = false) : map(band_map), rng(seed), ring_dead(dead) {
    context.reset(new VerilatedContext);
    dut.reset(new Vpll_ctrl(context.get()));
    std::uniform_real_distribution<double> unit(0.0, 1.0);
    ref_next = unit(rng) * REF_PERIOD / 2;
    reg_period = 27e-9 + 16e-9 * unit(rng);
    reg_next = unit(rng) * reg_period / 2;
    phase = unit(rng) * 14;
    vc1 = map.vpre();
    rise_at = 14;
    fall_at = 7;
    fb_level = phase < fall_at;
    duty_at_16 = 0.5 + 0.04 * (2 * unit(rng) - 1);
    duty_step = 0.0044;
    comparator_offset = 0.015 * (unit(rng) < 0.5 ? -1 : 1);

    // Reset from high to low, so that the asynchronous reset sees an edge.
    dut->rst_n = 1;
    dut->eval();
    dut->rst_n = 0;
    dut->ref_clk = 0;
    dut->fb = fb_level;
    dut->reg_clk = 0;
    dut->reg_write = 0;
    dut->reg_address = 0;
    dut->reg_write_data = 0;
    dut->dutyc = 0;
    dut->eval();
    remember();
    run(200e-9);
    dut->rst_n = 1;
    dut->eval();
    reset_release = t;
    run(200e-9);
    n_values.clear();
    schedule_dutyc();
  }

  void remember() {
    last_bypass = dut->bypass;
    last_quarter = dut->quarter;
    last_n = dut->n;
    last_trim = dut->trim;
    last_chop = dut->chop;
    last_lock = dut->lock;
    last_lor = dut->lor;
    last_pump = dut->pump_en;
  }

  double vpre_level() const {
    switch (dut->preset_sel) {
      case 1: return PRESET_LOW;
      case 2: return PRESET_HIGH;
      default: return map.vpre();
    }
  }

  double pump_current() const {
    if (!dut->pump_en || dut->preset || up == down) return 0;
    double mode = 1;
    if (dut->bypass && dut->quarter) mode = 0.25;
    if (!dut->bypass && !dut->quarter) mode = 4;
    double current = ICP * GAIN_PERMILLE[dut->gain] / 1000.0 * mode;
    return up ? current : -current;
  }

  // The pump's output swings to 50 mV from either rail.
  double vctrl_max() const { return map.vhi() + 0.30; }

  double vctrl() const {
    return std::min(std::max(vc1 + pump_current() * R1, 0.05), vctrl_max());
  }

  // Share of the ring's current after enable rises.
  double bias_share() const {
    double since = t - enable_time;
    return since <= BIAS_DEAD ? 0 : 1 - std::exp(-(since - BIAS_DEAD) / BIAS_TAU);
  }

  double vco_freq() const {
    if (!dut->en || ring_dead || bias_share() == 0) return 0;
    double f = map.freq(dut->band, vctrl()) * bias_share();
    if (slow_limit > 0) f = std::min(f, slow_limit);
    return std::max(f, 1e6);
  }

  double target() const { return dut->n * (1.0 / REF_PERIOD); }

  // Settle of the duty comparator after a trim or chop change.
  void schedule_dutyc() {
    double duty = duty_at_16 + duty_step * (dut->trim - 16);
    double error = dut->chop ? (0.5 - duty) : (duty - 0.5);
    dutyc_queue.push_back({t + DUTYC_DELAY, error + comparator_offset > 0 ? 1 : 0});
  }

  void step(double t_end) {
    double f = vco_freq();
    double current = pump_current();
    double t_next = std::min(t_end, ref_running ? ref_next : t_end);
    t_next = std::min(t_next, reg_next);
    if (!dutyc_queue.empty()) t_next = std::min(t_next, dutyc_queue.front().first);
    bool active = current != 0 || (dut->preset && std::fabs(vc1 - vpre_level()) > 1e-5) ||
                  (dut->en && bias_share() < 0.9999);
    if (active) t_next = std::min(t_next, t + (current != 0 ? SUBSTEP : 2e-9));
    double edge_phase = fb_level ? fall_at : rise_at;
    double t_fb = f > 0 ? t + (edge_phase - phase) / f : INFINITY;
    // Move a rising fb edge onto a reference rising edge within 100 ps.
    bool moved = coincident && !fb_level && ref_running && !ref_level && std::fabs(ref_next - t_fb) < 100e-12;
    if (moved) t_fb = ref_next;
    bool fb_event = false;
    if (t_fb <= t_next) {
      t_next = t_fb;
      fb_event = true;
      coincident_edges += moved;
    }
    double dt = std::max(t_next - t, 0.0);
    phase = fb_event ? edge_phase : phase + f * dt;
    if (dut->preset)
      vc1 += (vpre_level() - vc1) * (1 - std::exp(-dt / PRESET_TAU[std::min<int>(dut->preset_sel, 2)]));
    else
      vc1 += current / C1 * dt;
    vc1 = std::min(std::max(vc1, 0.05), map.vhi() + 0.3);
    t = t_next;

    bool ref_rise = false, fb_rise = false, changed = false;
    if (ref_running && t >= ref_next - 1e-15) {
      ref_level ^= 1;
      ref_next += REF_PERIOD / 2;
      dut->ref_clk = ref_level;
      ref_rise = ref_level;
      ref_edges += ref_rise;
      changed = true;
    }
    if (fb_event) {
      fb_level ^= 1;
      if (fb_level) {
        int n = dut->n;
        fall_at = rise_at + n / 2.0;
        rise_at += n;
        fb_rise = true;
        fb_edges++;
      }
      dut->fb = fb_level;
      changed = true;
    }
    if (t >= reg_next - 1e-15) {
      reg_level ^= 1;
      reg_next += reg_period / 2;
      if (!reg_level) drive_bus();
      dut->reg_clk = reg_level;
      changed = true;
    }
    while (!dutyc_queue.empty() && dutyc_queue.front().first <= t + 1e-15) {
      dut->dutyc = dutyc_queue.front().second;
      dutyc_queue.erase(dutyc_queue.begin());
      changed = true;
    }
    if (!changed) return;
    dut->eval();
    if (dut->en && !last_en) enable_time = t;
    last_en = dut->en;

    // PHASE DETECTOR
    if (ref_rise) {
      if (down) down = false; else up = true;
    }
    if (fb_rise) {
      if (up) up = false; else down = true;
    }
    if (reg_level && bus_phase == 2) {
      read_value = dut->reg_read_data;
    }
    if (dut->rst_n) check_engage(fb_rise);
    monitor(ref_rise);
  }

  void drive_bus() {
    // Falling edge of the configuration clock: present or retire one access.
    if (bus_phase == 0 && !bus.empty()) {
      dut->reg_write = bus.front().write;
      dut->reg_address = bus.front().address;
      dut->reg_write_data = bus.front().data;
      bus_phase = bus.front().write ? 1 : 2;
    } else if (bus_phase) {
      dut->reg_write = 0;
      if (bus_phase == 2) read_done = true;
      bus.erase(bus.begin());
      bus_phase = 0;
    }
  }

  // The booster is engaged between a detector pulse and the first firing
  // after it, so the engaging reference edge must lie within 1 ns of an fb edge.
  void check_engage(bool fb_rise) {
    if (dut->bypass != last_bypass && !dut->bypass) {
      engage_time = t;
      engage_previous_fb = last_fb_rise;
    }
    if (fb_rise) {
      if (engage_time >= 0 && std::min(engage_time - engage_previous_fb, t - engage_time) > 1e-9) mode_errors++;
      engage_time = -1;
      last_fb_rise = t;
    }
  }
  double engage_time = -1, engage_previous_fb = -1, last_fb_rise = -1;

  void monitor(bool ref_rise) {
    // Outputs in reset are judged by the Icarus reset test.
    if (!dut->rst_n) {
      remember();
      return;
    }
    if (dut->bypass != last_bypass || dut->quarter != last_quarter) {
      if (!ref_rise && !(dut->lor && !last_lor) && !(dut->bypass && !dut->quarter)) mode_errors++;
      if (dut->bypass == dut->quarter) mode_errors++;
    }
    if (dut->n != last_n) n_values.insert(dut->n);
    if (dut->preset) preset_levels.insert(dut->preset_sel);
    int taps[4] = {dut->tap0, dut->tap1, dut->tap2, dut->tap3};
    int sels[4] = {dut->sel0, dut->sel1, dut->sel2, dut->sel3};
    for (int k = 0; k < 4; k++) {
      int tap, sel;
      firing(dut->n, k, tap, sel);
      if (taps[k] != tap || sels[k] != sel) {
        firing_errors++;
        if (getenv("TB_DEBUG")) printf("t %.3g n %d k %d tap %d/%d sel %d/%d\n", t, dut->n, k, taps[k], tap, sels[k], sel);
      }
    }
    if (dut->trim != last_trim || dut->chop != last_chop) schedule_dutyc();
    if (dut->lor && !last_lor) {
      lor_time = t;
      if (dut->lock || dut->pump_en || !dut->preset || dut->preset_sel != 0) lor_errors++;
    }
    if (dut->lor && dut->lock) lor_errors++;
    if (dut->pump_en && !last_pump) pump_rises++;
    remember();
  }

  void run(double duration) {
    double t_end = t + duration;
    while (t < t_end) step(t_end);
  }

  template <class F> bool run_until(F condition, double limit) {
    double t_end = t + limit;
    while (t < t_end) {
      step(t_end);
      if (condition()) return true;
    }
    return false;
  }

  void write(int address, uint32_t data) {
    bus.push_back({true, address, data});
    run_until([&] { return bus.empty(); }, 2e-6);
  }

  uint32_t read(int address) {
    read_done = false;
    bus.push_back({false, address, 0});
    run_until([&] { return read_done; }, 2e-6);
    return read_value;
  }

  void stop_reference() { ref_running = false; }

  void start_reference() {
    ref_running = true;
    ref_next = t + REF_PERIOD / 2;
  }

  // Frequency ratio of fb to the reference over a span, in cycles.
  long cycle_slip(double duration) {
    long refs = ref_edges, fbs = fb_edges;
    run(duration);
    return (fb_edges - fbs) - (ref_edges - refs);
  }
};

// CASE BOOKKEEPING
static int cases = 0, failures = 0;
static std::string case_name;
static int case_failures = 0;

static void begin_case(const std::string &name) {
  case_name = name;
  case_failures = 0;
  cases++;
}

static void check(bool ok, const char *format, ...) {
  if (ok) return;
  va_list args;
  va_start(args, format);
  char text[512];
  vsnprintf(text, sizeof text, format, args);
  va_end(args);
  printf("FAIL %s: %s\n", case_name.c_str(), text);
  failures++;
  case_failures++;
}

static void end_case(const char *format = "", ...) {
  va_list args;
  va_start(args, format);
  char text[512];
  vsnprintf(text, sizeof text, format, args);
  va_end(args);
  printf("%s %s %s\n", case_failures ? "fail" : "pass", case_name.c_str(), text);
}

// STATUS FIELDS
struct Status {
  int state, lock, lor, cal_fail, dcc_done, n_refused, fb_dead;
  explicit Status(uint32_t word)
      : state(word & 15), lock((word >> 4) & 1), lor((word >> 5) & 1), cal_fail((word >> 6) & 1),
        dcc_done((word >> 7) & 1), n_refused((word >> 8) & 1), fb_dead((word >> 9) & 1) {}
};

struct BandReg {
  int band, count, gain, count_lo, count_hi;
  explicit BandReg(uint32_t word)
      : band(word & 15), count((word >> 4) & 255), gain((word >> 12) & 15), count_lo((word >> 16) & 255),
        count_hi((word >> 24) & 255) {}
};

static const double LOCK_LIMIT = 40e-6;

static bool lock_up(Loop &loop, double limit = LOCK_LIMIT) {
  return loop.run_until([&] { return loop.dut->lock && loop.dut->quarter && !loop.dut->bypass; }, limit);
}

// Nearest band at the mid preset, as the search should find it within a count.
static void expected_band(const BandMap &map, double target, int &nearest, double &slack) {
  double best = 1e30;
  for (int b = 0; b < 16; b++) {
    double distance = std::fabs(map.freq(b, map.vpre()) - target);
    if (distance < best) {
      best = distance;
      nearest = b;
    }
  }
  slack = best + 2.0 / 64 * target;
}

// Gain code by the logic's rule for a count difference over a trim window.
static int gain_rule(int difference) {
  int code = 0;
  for (int g = 0; g < GAIN_CODES - 1; g++) {
    int pair = GAIN_PERMILLE[g] + GAIN_PERMILLE[g + 1];
    int threshold = (GAIN_DESIGN_X2000 + pair - 1) / pair;
    if (difference < threshold) code++;
  }
  return code;
}

static int ideal_gain_code(double kvco_per_f) {
  int code = 0;
  double best = 1e30;
  for (int g = 0; g < GAIN_CODES; g++) {
    double error = std::fabs(GAIN_PERMILLE[g] / 1000.0 * kvco_per_f / 0.25 - 1);
    if (error < best) {
      best = error;
      code = g;
    }
  }
  return code;
}

// Band search to lock at one N on one map.
static void case_search(const BandMap &map, int n, unsigned seed) {
  char name[64];
  snprintf(name, sizeof name, "search_%s_n%d", map.name.c_str(), n);
  begin_case(name);
  Loop loop(map, seed);
  Ctrl ctrl;
  ctrl.n = n;
  if (n != 14) loop.write(0, ctrl.word());
  bool locked = lock_up(loop);
  double lock_us = (loop.t - loop.reset_release) * 1e6;
  check(locked, "no lock within %.0f us", LOCK_LIMIT * 1e6);
  check(lock_us <= 30, "lock %.1f us after reset", lock_us);
  double target = n / REF_PERIOD;
  int nearest;
  double slack;
  expected_band(map, target, nearest, slack);
  int band = loop.dut->band;
  check(std::fabs(map.freq(band, map.vpre()) - target) <= slack, "band %d, nearest at mid is %d", band, nearest);
  check(!loop.dut->cal_fail, "cal_fail set");
  long slip = loop.cycle_slip(5e-6);
  check(std::labs(slip) <= 1, "fb and ref differ by %ld cycles over 5 us", slip);
  check(loop.dut->lock, "lock lost after acquisition");
  check(loop.mode_errors == 0, "%ld booster mode changes off the reference edge", loop.mode_errors);
  check(loop.firing_errors == 0, "%ld firing code mismatches", loop.firing_errors);
  check(loop.n_values.size() <= 1, "N took %zu values", loop.n_values.size());
  end_case("band %d (nearest %d) gain %d lock at %.1f us", band, nearest, loop.dut->gain, lock_us);
}

// Loop-gain code against the map's Kvco/f over the preset window.
static void case_gain(const BandMap &map, unsigned seed) {
  begin_case("gain_" + map.name);
  Loop loop(map, seed);
  bool locked = lock_up(loop);
  check(locked, "no lock");
  int band = loop.dut->band;
  double target = 14 / REF_PERIOD;
  double f_lo = map.freq(band, PRESET_LOW), f_hi = map.freq(band, PRESET_HIGH);
  double kvco_per_f = (f_hi - f_lo) / target / (PRESET_HIGH - PRESET_LOW);
  int ideal = ideal_gain_code(kvco_per_f);
  BandReg reg(loop.read(2));
  double lo = GAIN_CYCLES * f_lo / target, hi = GAIN_CYCLES * f_hi / target;
  // Each count may be one off, so the difference may be two off.
  int low_code = gain_rule((int)std::ceil(hi - lo + 2)), high_code = gain_rule((int)std::floor(hi - lo - 2));
  check(reg.gain >= low_code && reg.gain <= high_code, "gain code %d, %d to %d from counts %.1f %.1f", reg.gain,
        low_code, high_code, lo, hi);
  check(std::abs(reg.gain - ideal) <= 1, "gain code %d, ideal %d from Kvco/f %.3f", reg.gain, ideal, kvco_per_f);
  check(reg.gain == loop.dut->gain, "BAND reads gain %d, pins %d", reg.gain, loop.dut->gain);
  // BAND holds the counts per 128 cycles.
  double per_128 = 128.0 / GAIN_CYCLES;
  check(std::fabs(reg.count_lo - per_128 * lo) <= 2 && std::fabs(reg.count_hi - per_128 * hi) <= 2,
        "Kvco counts %d %d, model %.1f %.1f", reg.count_lo, reg.count_hi, per_128 * lo, per_128 * hi);
  check(reg.band == band, "BAND reads band %d, pins %d", reg.band, band);
  double residue = GAIN_PERMILLE[reg.gain] / 1000.0 * kvco_per_f / 0.25 - 1;
  end_case("band %d code %d ideal %d, Kvco/f %.3f per volt over the window, Icp*Kvco/f residue %+.1f %%",
           band, reg.gain, ideal, kvco_per_f, 100 * residue);
}

// Copy of a map scaled so that an end band misses the target at mid.
static BandMap scaled(const BandMap &map, double scale, const std::string &name) {
  BandMap copy = map;
  copy.scale = scale;
  copy.name = name;
  return copy;
}

static void case_end_band(const BandMap &map, int n, int band, unsigned seed) {
  double target = n / REF_PERIOD;
  double mid = map.freq(band, map.vpre());
  // Band 0 sits 4 % above the target at mid, band 15 4 % below.
  double scale = (band == 0 ? 1.04 : 0.96) * target / mid;
  char name[64];
  snprintf(name, sizeof name, "endband_%s_n%d", map.name.c_str(), n);
  BandMap copy = scaled(map, scale, name);
  begin_case(name);
  double edge = copy.freq(band, band == 0 ? copy.vlo() : copy.vhi());
  check(band == 0 ? edge < target : edge > target, "scaled map cannot reach the target (%.1f MHz)", edge / 1e6);
  Loop loop(copy, seed);
  Ctrl ctrl;
  ctrl.n = n;
  loop.write(0, ctrl.word());
  bool locked = lock_up(loop);
  check(locked, "no lock");
  check(!loop.dut->cal_fail, "cal_fail set");
  check(loop.dut->band == band, "band %d, expected %d", loop.dut->band, band);
  long slip = loop.cycle_slip(5e-6);
  check(std::labs(slip) <= 1, "fb and ref differ by %ld cycles", slip);
  end_case("map x%.3f, band %d at mid %.1f MHz for %.0f MHz", scale, band, scale * mid / 1e6, target / 1e6);
}

static void case_cal_fail(const BandMap &map, unsigned seed) {
  begin_case("calfail_" + map.name + "_n16");
  double target = 16 / REF_PERIOD;
  double scale = 0.9 * target / map.freq(15, map.vhi());
  BandMap copy = scaled(map, scale, map.name);
  Loop loop(copy, seed);
  Ctrl ctrl;
  ctrl.n = 16;
  loop.write(0, ctrl.word());
  bool failed = loop.run_until([&] { return loop.dut->cal_fail; }, LOCK_LIMIT);
  check(failed, "cal_fail not set");
  loop.run(2e-6);
  check(!loop.dut->pump_en, "pump on after cal_fail");
  check(loop.dut->preset, "filter not preset after cal_fail");
  check(!loop.dut->lock, "lock set");
  Status status(loop.read(1));
  check(status.cal_fail && !status.lock && status.state == ST_FAIL && !status.lor,
        "STATUS state %d lock %d cal_fail %d lor %d", status.state, status.lock, status.cal_fail, status.lor);
  check(loop.dut->band == 15, "band %d, expected 15", loop.dut->band);
  end_case("map x%.3f", scale);
}

static void case_coincident(const BandMap &map, unsigned seed) {
  begin_case("coincident_" + map.name);
  Loop loop(map, seed);
  check(lock_up(loop), "no lock");
  loop.coincident = true;
  long drops = 0;
  bool lock_before = loop.dut->lock;
  double t_end = loop.t + 50e-6;
  while (loop.t < t_end) {
    loop.step(t_end);
    if (lock_before && !loop.dut->lock) drops++;
    lock_before = loop.dut->lock;
  }
  check(loop.coincident_edges > 1000, "only %ld coincident edges", loop.coincident_edges);
  check(drops == 0 && loop.dut->lock, "lock dropped %ld times", drops);
  check(!loop.dut->lor, "lor with coincident edges");
  end_case("%ld coincident edges over 50 us", loop.coincident_edges);
}

// A ring held 2 % slow at every band and vctrl cannot reach the target, so
// the searches that follow the drop must end in cal_fail.
static void case_slow(const BandMap &map, unsigned seed) {
  begin_case("slow2pct_" + map.name);
  Loop loop(map, seed);
  check(lock_up(loop), "no lock");
  double start = loop.t;
  loop.slow_limit = 0.98 * loop.target();
  bool dropped = loop.run_until([&] { return !loop.dut->lock; }, 10e-6);
  check(dropped, "lock held with the ring 2 %% slow");
  double drop_us = (loop.t - start) * 1e6;
  long relocks = 0, searches = 0;
  int before = loop.dut->lock, preset_before = loop.dut->preset;
  double t_end = loop.t + 150e-6, fail_time = -1;
  while (loop.t < t_end) {
    loop.step(t_end);
    if (loop.dut->lock && !before) relocks++;
    if (loop.dut->preset && !preset_before) searches++;
    if (loop.dut->cal_fail && fail_time < 0) fail_time = loop.t;
    before = loop.dut->lock;
    preset_before = loop.dut->preset;
  }
  check(relocks == 0, "lock asserted %ld times while 2 %% slow", relocks);
  check(searches >= 1, "no band search after the drop");
  check(fail_time > 0, "no cal_fail within 150 us");
  check(!loop.dut->pump_en && loop.dut->preset, "pump %d preset %d at the end", loop.dut->pump_en, loop.dut->preset);
  char failed_at[64] = "no cal_fail";
  if (fail_time > 0) snprintf(failed_at, sizeof failed_at, "cal_fail after %.1f us", (fail_time - start) * 1e6);
  end_case("lock dropped %.2f us after the ring slowed, %ld searches, %s", drop_us, searches, failed_at);
}

// The ring drifts after lock until its band tops out off_pct below the target
// (every band is scaled alike). Lock must not chatter: one drop may relock,
// a second drop within the acquisition timer starts a band search, and the
// loop then holds lock on a band that reaches.
static void case_chatter(const BandMap &map, int n, double off_pct, unsigned seed, double hold = 2e-6) {
  char name[64];
  snprintf(name, sizeof name, "chatter_%s_%.1fpct%s", map.name.c_str(), off_pct, hold > 2e-6 ? "_late" : "");
  for (char *c = name; *c; c++) if (*c == '.') *c = 'p';
  begin_case(name);
  Loop loop(map, seed);
  Ctrl ctrl;
  ctrl.n = n;
  if (n != 14) loop.write(0, ctrl.word());
  check(lock_up(loop), "no lock");
  loop.run(hold);
  int old_band = loop.dut->band;
  double target = loop.target();
  loop.map.scale = (1 - off_pct / 100) * target / map.freq(old_band, loop.vctrl_max());
  double drift = loop.t;

  const double span = 200e-6;
  long rises = 0, searches = 0, engages = 0;
  int before = loop.dut->lock, preset_before = loop.dut->preset, quarter_before = loop.dut->quarter;
  double first_search = -1, last_drop = drift;
  double t_end = loop.t + span;
  while (loop.t < t_end) {
    loop.step(t_end);
    if (loop.dut->lock && !before) rises++;
    if (loop.dut->quarter && !quarter_before) engages++;
    quarter_before = loop.dut->quarter;
    if (!loop.dut->lock && before) last_drop = loop.t;
    if (loop.dut->preset && !preset_before) {
      searches++;
      if (first_search < 0) first_search = loop.t;
    }
    before = loop.dut->lock;
    preset_before = loop.dut->preset;
  }
  check(searches >= 1, "no band search after the drift");
  check(rises <= 3, "lock rose %ld times in %.0f us", rises, span * 1e6);
  check(engages == 1, "booster engaged %ld times, expected once on the new band", engages);
  check(loop.dut->lock && t_end - last_drop > 100e-6, "lock not held over the last 100 us (last drop %.1f us after the drift)",
        (last_drop - drift) * 1e6);
  check(loop.dut->band != old_band, "still on band %d", old_band);
  check(!loop.dut->cal_fail, "cal_fail set");
  long slip = loop.cycle_slip(5e-6);
  check(std::labs(slip) <= 1, "fb and ref differ by %ld cycles over 5 us", slip);
  check(loop.mode_errors == 0, "%ld booster mode changes off the reference edge", loop.mode_errors);
  end_case("map x%.3f, band %d to %d, %ld lock rises, %ld searches, first %.1f us after the drift", loop.map.scale,
           old_band, loop.dut->band, rises, searches, first_search > 0 ? (first_search - drift) * 1e6 : -1.0);
}

// One drop after a long lock: the ring is held 2 % slow for 3 us, so lock
// drops once and returns. No search follows, and the booster waits for the
// end of the restarted acquisition timer before it engages again.
static void case_drop_once(const BandMap &map, unsigned seed) {
  begin_case("drop_once_" + map.name);
  Loop loop(map, seed);
  check(lock_up(loop), "no lock");
  loop.run(30e-6);
  int band = loop.dut->band;
  double start = loop.t;
  loop.slow_limit = 0.98 * loop.target();
  bool dropped = loop.run_until([&] { return !loop.dut->lock; }, 3e-6);
  check(dropped, "lock held with the ring 2 %% slow");
  double drop = loop.t;
  loop.run(start + 3e-6 - loop.t);
  loop.slow_limit = 0;
  double release = loop.t;
  bool relocked = loop.run_until([&] { return loop.dut->lock; }, 10e-6);
  check(relocked, "no lock within 10 us of the ring's return");
  double relock = loop.t;
  check(loop.dut->bypass && !loop.dut->quarter, "booster engaged at once on a lock after a drop");
  long searches = 0, drops = 0;
  int preset_before = loop.dut->preset, lock_before = loop.dut->lock;
  double engaged_at = -1, t_end = loop.t + 40e-6;
  while (loop.t < t_end) {
    loop.step(t_end);
    if (loop.dut->preset && !preset_before) searches++;
    if (!loop.dut->lock && lock_before) drops++;
    if (loop.dut->quarter && engaged_at < 0) engaged_at = loop.t;
    preset_before = loop.dut->preset;
    lock_before = loop.dut->lock;
  }
  check(searches == 0 && drops == 0, "%ld searches and %ld drops after the relock", searches, drops);
  // The timer of 1024 cycles restarts at the drop.
  check(engaged_at - drop > 20e-6 && engaged_at - drop < 21e-6, "booster engaged %.2f us after the drop",
        (engaged_at - drop) * 1e6);
  check(loop.dut->lock && loop.dut->band == band, "lock %d band %d at the end", loop.dut->lock, loop.dut->band);
  check(loop.mode_errors == 0, "%ld booster mode changes off the reference edge", loop.mode_errors);
  end_case("relock %.1f us after the ring returned, booster engaged %.2f us after the drop", (relock - release) * 1e6,
           (engaged_at - drop) * 1e6);
}

// fb stops in lock: lock clears at once, the search that follows finds no
// ring and stops with cal_fail and fb_dead and the pump off. Once fb runs
// again, a write of N restarts the sequence.
static void case_fb_stop(const BandMap &map, unsigned seed) {
  begin_case("fbstop_" + map.name);
  Loop loop(map, seed);
  check(lock_up(loop), "no lock");
  loop.run(1e-6);
  double stop = loop.t;
  loop.ring_dead = true;
  bool cleared = loop.run_until([&] { return !loop.dut->lock; }, 2e-6);
  check(cleared, "lock held 2 us after fb stopped");
  double clear_ns = (loop.t - stop) * 1e9;
  check(clear_ns <= 1000, "lock cleared %.0f ns after fb stopped", clear_ns);
  bool failed = loop.run_until([&] { return loop.dut->cal_fail; }, 10e-6);
  check(failed, "no cal_fail within 10 us");
  double fail_us = (loop.t - stop) * 1e6;
  long pump_before = loop.pump_rises;
  loop.run(20e-6);
  check(!loop.dut->pump_en && loop.pump_rises == pump_before, "pump on after cal_fail");
  Status status(loop.read(1));
  check(status.fb_dead && status.cal_fail && !status.lock && status.state == ST_FAIL,
        "STATUS state %d lock %d cal_fail %d fb_dead %d", status.state, status.lock, status.cal_fail, status.fb_dead);

  loop.ring_dead = false;
  loop.run(2e-6);
  check(loop.dut->cal_fail && !loop.dut->pump_en, "left the failed state without a restart");
  Ctrl ctrl;
  ctrl.n = 15;
  loop.write(0, ctrl.word());
  double restart = loop.t;
  check(lock_up(loop), "no lock after N = 15 was written");
  double relock_us = (loop.t - restart) * 1e6;
  Status after(loop.read(1));
  check(!after.fb_dead && !after.cal_fail && after.lock, "STATUS after the restart: lock %d cal_fail %d fb_dead %d",
        after.lock, after.cal_fail, after.fb_dead);
  long slip = loop.cycle_slip(5e-6);
  check(loop.dut->n == 15 && std::labs(slip) <= 1, "n %d, slip %ld", loop.dut->n, slip);
  end_case("lock cleared %.0f ns after fb stopped, cal_fail and fb_dead after %.2f us, lock %.1f us after the write",
           clear_ns, fail_us, relock_us);
}

// A ring that never runs: the first window times out, cal_fail and fb_dead
// are set and the pump is never enabled. With the ring back, enable low and
// high again starts the sequence with the bias wait.
static void case_dead_ring(const BandMap &map, unsigned seed) {
  begin_case("deadring_" + map.name);
  Loop loop(map, seed, true);
  bool failed = loop.run_until([&] { return loop.dut->cal_fail; }, 20e-6);
  check(failed, "no cal_fail within 20 us");
  double fail_us = loop.t * 1e6;
  loop.run(20e-6);
  check(loop.pump_rises == 0 && !loop.dut->pump_en, "pump enabled %ld times with a dead ring", loop.pump_rises);
  Status status(loop.read(1));
  check(status.fb_dead && status.cal_fail && !status.lock && !status.lor && status.state == ST_FAIL,
        "STATUS state %d lock %d lor %d cal_fail %d fb_dead %d", status.state, status.lock, status.lor, status.cal_fail,
        status.fb_dead);

  loop.ring_dead = false;
  Ctrl ctrl;
  ctrl.enable = 0;
  loop.write(0, ctrl.word());
  loop.run(1e-6);
  ctrl.enable = 1;
  loop.write(0, ctrl.word());
  check(lock_up(loop), "no lock after enable was written low and high");
  double lock_us = (loop.t - loop.enable_time) * 1e6;
  check(lock_us <= 30, "lock %.1f us after enable rose", lock_us);
  Status after(loop.read(1));
  check(!after.fb_dead && !after.cal_fail, "STATUS after the restart: cal_fail %d fb_dead %d", after.cal_fail,
        after.fb_dead);
  end_case("cal_fail and fb_dead %.2f us after reset, lock %.1f us after enable rose", fail_us, lock_us);
}

// enable written low and high in lock: the ring's current restarts from
// zero, so the sequence must wait for the bias before it counts again.
static void case_reenable(const BandMap &map, int n, unsigned seed) {
  char name[64];
  snprintf(name, sizeof name, "reenable_%s_n%d", map.name.c_str(), n);
  begin_case(name);
  Loop loop(map, seed);
  Ctrl ctrl;
  ctrl.n = n;
  if (n != 14) loop.write(0, ctrl.word());
  check(lock_up(loop), "no lock");
  int first_band = loop.dut->band;
  ctrl.enable = 0;
  loop.write(0, ctrl.word());
  loop.run(2e-6);
  check(!loop.dut->en && !loop.dut->pump_en && !loop.dut->lock, "en %d pump %d lock %d with enable low",
        loop.dut->en, loop.dut->pump_en, loop.dut->lock);
  ctrl.enable = 1;
  loop.write(0, ctrl.word());
  check(lock_up(loop), "no lock after enable rose");
  double lock_us = (loop.t - loop.enable_time) * 1e6;
  check(lock_us <= 30, "lock %.1f us after enable rose", lock_us);
  double target = n / REF_PERIOD;
  int nearest;
  double slack;
  expected_band(map, target, nearest, slack);
  int band = loop.dut->band;
  check(std::fabs(map.freq(band, map.vpre()) - target) <= slack, "band %d, nearest at mid is %d", band, nearest);
  check(band == first_band, "band %d after enable rose, %d from reset", band, first_band);
  check(!loop.dut->cal_fail, "cal_fail set");
  long slip = loop.cycle_slip(5e-6);
  check(std::labs(slip) <= 1, "fb and ref differ by %ld cycles over 5 us", slip);
  end_case("band %d (nearest %d), lock %.1f us after enable rose", band, nearest, lock_us);
}

static void case_reference_stop(const BandMap &map, unsigned seed) {
  begin_case("refstop_" + map.name);
  Loop loop(map, seed);
  check(lock_up(loop), "no lock");
  long drops = 0;
  int before = loop.dut->lock;
  double t_end = loop.t + 200e-6;
  while (loop.t < t_end) {
    loop.step(t_end);
    if (before && !loop.dut->lock) drops++;
    before = loop.dut->lock;
  }
  check(loop.lor_time < 0, "false lor at %.2f us", loop.lor_time * 1e6);
  check(drops == 0, "lock dropped %ld times over 200 us", drops);

  double stop = loop.t;
  loop.stop_reference();
  bool lost = loop.run_until([&] { return loop.dut->lor; }, 10e-6);
  check(lost, "no lor within 10 us");
  double detect_us = (loop.t - stop) * 1e6;
  loop.run(stop + 10e-6 - loop.t);
  check(loop.lor_errors == 0, "lock, pump or preset wrong at lor (%ld)", loop.lor_errors);
  check(!loop.dut->pump_en && loop.dut->preset && !loop.dut->lock, "pump %d preset %d lock %d while lor",
        loop.dut->pump_en, loop.dut->preset, loop.dut->lock);
  loop.start_reference();
  bool cleared = loop.run_until([&] { return !loop.dut->lor; }, 2e-6);
  check(cleared, "lor stays set");
  double restart = loop.t;
  loop.run(2e-6);
  Status status(loop.read(1));
  check(status.state == ST_SEARCH, "state %d 2 us after the reference returned, expected band search", status.state);
  check(lock_up(loop), "no lock after the reference returned");
  end_case("lor after %.2f us, lock %.1f us after the reference returned", detect_us, (loop.t - restart) * 1e6);
}

static void case_status_stopped(const BandMap &map, unsigned seed) {
  begin_case("status_refstop_" + map.name);
  Loop loop(map, seed);
  check(lock_up(loop), "no lock");
  loop.run(1e-6);
  Status locked(loop.read(1));
  check(locked.lock && locked.state == ST_LOCKED, "STATUS in lock: state %d lock %d", locked.state, locked.lock);
  loop.stop_reference();
  loop.run(5e-6);
  Status stopped(loop.read(1));
  check(!stopped.lock && stopped.lor, "STATUS with the reference stopped: lock %d lor %d", stopped.lock, stopped.lor);
  check(stopped.state == ST_START, "STATUS state %d", stopped.state);
  end_case("");
}

static void case_two_writes(const BandMap &map, unsigned seed) {
  begin_case("ctrl_two_writes_" + map.name);
  Loop loop(map, seed);
  check(lock_up(loop), "no lock");
  loop.stop_reference();
  loop.run(3e-6);
  Ctrl ctrl;
  ctrl.n = 13;
  loop.write(0, ctrl.word());
  ctrl.n = 15;
  loop.write(0, ctrl.word());
  loop.run(2e-6);
  check(loop.read(0) == ctrl.word(), "CTRL does not read the second write");
  loop.start_reference();
  bool locked = loop.run_until([&] { return loop.dut->n == 15 && loop.dut->lock && loop.dut->quarter; }, LOCK_LIMIT);
  check(locked, "no lock at N = 15 (n = %d)", loop.dut->n);
  long slip = loop.cycle_slip(5e-6);
  check(loop.dut->n == 15 && std::labs(slip) <= 1, "n %d, slip %ld", loop.dut->n, slip);
  end_case("");
}

static void case_n_locked(const BandMap &map, unsigned seed) {
  begin_case("n_write_locked_" + map.name);
  Loop loop(map, seed);
  Ctrl ctrl;
  ctrl.n = 15;
  loop.write(0, ctrl.word());
  check(lock_up(loop), "no lock at N = 15");
  loop.n_values.clear();
  ctrl.n = 16;
  loop.write(0, ctrl.word());
  check(loop.run_until([&] { return loop.dut->n == 16; }, 2e-6), "N = 16 not loaded");
  check(lock_up(loop), "no lock at N = 16");
  bool clean = loop.n_values.size() == 1 && *loop.n_values.begin() == 16;
  std::string seen;
  for (int v : loop.n_values) seen += " " + std::to_string(v);
  check(clean, "n took the values%s", seen.c_str());
  check(loop.firing_errors == 0, "%ld firing code mismatches", loop.firing_errors);
  end_case("n took%s", seen.c_str());
}

static void case_n_refused(const BandMap &map, unsigned seed) {
  begin_case("n_refused_" + map.name);
  Loop loop(map, seed);
  check(lock_up(loop), "no lock");
  Ctrl good;
  uint32_t before = loop.read(0);
  for (int n : {17, 11, 0, 31}) {
    Ctrl bad;
    bad.n = n;
    bad.band = 3;
    loop.write(0, bad.word());
    loop.run(1e-6);
    Status status(loop.read(1));
    check(status.n_refused, "N = %d not refused", n);
    check(loop.read(0) == before, "CTRL changed by N = %d", n);
    check(loop.dut->n == 14 && loop.dut->lock, "n %d lock %d after N = %d", loop.dut->n, loop.dut->lock, n);
  }
  check(loop.n_values.empty(), "n moved");
  loop.write(0, good.word());
  Status status(loop.read(1));
  check(!status.n_refused, "n_refused stays after a good write");
  end_case("");
}

static void case_duty(const BandMap &map, unsigned seed) {
  begin_case("duty_chop_" + map.name);
  Loop loop(map, seed);
  check(lock_up(loop), "no lock");
  bool done = loop.run_until([&] { return (loop.read(1) >> 7) & 1; }, 10e-6);
  check(done, "dcc_done not set");
  uint32_t dcc = loop.read(3);
  int trim = dcc & 31, direct = (dcc >> 5) & 31, chopped = (dcc >> 10) & 31;
  double crossing = 16 + (0.5 - loop.duty_at_16) / loop.duty_step;
  double offset_codes = loop.comparator_offset / loop.duty_step;
  check(std::fabs(trim - crossing) <= 1.0, "trim %d, 50 %% crossing at code %.2f", trim, crossing);
  check(loop.dut->trim == trim && !loop.dut->chop, "pins trim %d chop %d", loop.dut->trim, loop.dut->chop);
  check(std::abs(direct - chopped) >= 4, "direct %d and chopped %d codes do not show the offset", direct, chopped);
  check(loop.dut->lock, "lock lost during the trim");
  end_case("trim %d (crossing %.2f), direct %d, chopped %d, offset %.1f codes", trim, crossing, direct, chopped,
           offset_codes);
}

static void case_bypass(const BandMap &map, unsigned seed) {
  begin_case("bypass_register_" + map.name);
  Loop loop(map, seed);
  Ctrl ctrl;
  ctrl.bypass = 1;
  loop.write(0, ctrl.word());
  bool locked = loop.run_until([&] { return loop.dut->lock; }, LOCK_LIMIT);
  check(locked, "no lock in bypass");
  loop.run(3e-6);
  check(loop.dut->bypass && !loop.dut->quarter, "booster engaged with CTRL.bypass set");
  ctrl.bypass = 0;
  loop.write(0, ctrl.word());
  loop.run(1e-6);
  check(!loop.dut->bypass && loop.dut->quarter && loop.dut->lock, "booster not engaged after CTRL.bypass cleared");
  check(loop.mode_errors == 0, "%ld booster mode changes off the reference edge", loop.mode_errors);
  end_case("");
}

static void case_override(const BandMap &map, unsigned seed) {
  begin_case("override_" + map.name);
  double target = 14 / REF_PERIOD;
  int nearest;
  double slack;
  expected_band(map, target, nearest, slack);
  Loop loop(map, seed);
  Ctrl ctrl;
  ctrl.band_override = 1;
  ctrl.band = nearest;
  ctrl.gain_override = 1;
  ctrl.gain = 6;
  loop.write(0, ctrl.word());
  check(lock_up(loop), "no lock with overrides");
  check(loop.dut->band == nearest && loop.dut->gain == 6, "band %d gain %d", loop.dut->band, loop.dut->gain);
  check(loop.preset_levels.size() == 1 && *loop.preset_levels.begin() == 0,
        "filter preset to a window edge with both overrides");
  end_case("band %d gain 6", nearest);
}

int main(int argc, char **argv) {
  Verilated::commandArgs(argc, argv);
  if (argc < 3 || sscanf(argv[2], "%d,%d,%d,%d,%d", &firing_offset[12], &firing_offset[13], &firing_offset[14],
                          &firing_offset[15], &firing_offset[16]) != 5) {
    fprintf(stderr, "usage: %s CASES_DIR S12,S13,S14,S15,S16 [SEED]\n", argv[0]);
    return 2;
  }
  std::string cases_dir = argv[1];
  std::vector<BandMap> maps;
  for (const char *corner : {"tt", "ss", "ff"})
    maps.push_back(load_map(cases_dir + "/vco_bandmap_" + corner + ".csv", corner));
  const BandMap &tt = maps[0], &ss = maps[1], &ff = maps[2];

  unsigned seed = argc > 3 ? (unsigned)atoi(argv[3]) : 1;
  for (const BandMap &map : maps)
    for (int n = 12; n <= 16; n++) case_search(map, n, seed++);
  for (const BandMap &map : maps) case_gain(map, seed++);
  case_end_band(ff, 12, 0, seed++);
  case_end_band(ss, 16, 15, seed++);
  case_cal_fail(tt, seed++);
  case_coincident(tt, seed++);
  case_slow(tt, seed++);
  for (const BandMap *map : {&tt, &ff})
    for (double off : {0.5, 1.0, 1.5}) case_chatter(*map, 14, off, seed++);
  case_chatter(tt, 14, 1.0, seed++, 30e-6);
  case_drop_once(tt, seed++);
  case_fb_stop(tt, seed++);
  case_dead_ring(tt, seed++);
  case_reenable(tt, 14, seed++);
  case_reenable(ff, 12, seed++);
  case_reenable(ff, 16, seed++);
  case_reference_stop(tt, seed++);
  case_status_stopped(tt, seed++);
  case_two_writes(tt, seed++);
  case_n_locked(tt, seed++);
  case_n_refused(tt, seed++);
  case_duty(tt, seed++);
  case_duty(ss, seed++);
  case_bypass(tt, seed++);
  case_override(ff, seed++);

  printf("cases = %d\n", cases);
  printf("failures = %d\n", failures);
  return 0;
}
