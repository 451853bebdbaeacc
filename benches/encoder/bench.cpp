#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vencoder_pair.h"
#include "verilated.h"

// TIMING OF THE BENCH
constexpr long PERIOD_PS = 2000;
constexpr long HALF_PS = PERIOD_PS / 2;
constexpr long STARTUP_PS = 20000;  // ring start-up after EN rises
constexpr int LATENCY = 4;          // localparam LATENCY of rtl/encoder.sv
constexpr int CODES = 32;

// VALID must be high by the 16th rising edge after EN rises or reset is released:
// two synchroniser edges, 10 start-up samples and the pipeline.
constexpr int VALID_BY_EDGE = 2 + 10 + LATENCY;

struct Word {
    uint16_t a, b;
};

// STIMULUS
uint16_t word_for_phase(int phase) {
    uint16_t q = 0;
    for (int i = 0; i < 16; i++) {
        int w = ((phase - i) % CODES + CODES) % CODES < 16;
        q |= uint16_t((w ^ (i & 1)) << i);
    }
    return q;
}

std::string bits(uint16_t q) {
    std::string text;
    for (int i = 15; i >= 0; i--)
        text += ((q >> i) & 1) ? '1' : '0';
    return text;
}

// BENCH
struct Registered {
    Word word;
    long sampled_ps;  // falling edge that the word stands for
};

class Bench {
  public:
    Vencoder_pair dut;
    long now_ps = 0;
    long last_fall_ps = 0;
    long en_rise_ps = 0;
    long start_ps = 0;          // later of EN rising and reset release
    int edges_since_start = 0;
    int failures = 0;
    long checks = 0;
    long compared = 0;
    std::string section;
    std::vector<Registered> history;  // words registered since reset was released
    std::map<size_t, int> code_of_word;
    std::deque<Word> queue;
    Word fill{word_for_phase(15), word_for_phase(15)};

    Bench() {
        dut.clk = 0;
        dut.rst_n = 0;
        dut.en = 0;
        dut.qa = fill.a;
        dut.qb = fill.b;
        dut.eval();
    }

    void fail(const std::string &what) {
        failures++;
        std::printf("FAIL %s: t=%ld ps, %s\n", section.c_str(), now_ps, what.c_str());
    }

    void check(bool good, const std::string &what) {
        checks++;
        if (!good)
            fail(what);
    }

    void rising() {
        dut.clk = 1;
        dut.eval();
        if (dut.rst_n)
            history.push_back({{uint16_t(dut.qa), uint16_t(dut.qb)}, last_fall_ps});
        edges_since_start++;
        check_outputs();
    }

    void falling() {
        now_ps = last_fall_ps = now_ps + HALF_PS;
        dut.clk = 0;
        dut.eval();
        Word next = fill;
        if (!queue.empty()) {
            next = queue.front();
            queue.pop_front();
        }
        dut.qa = next.a;
        dut.qb = next.b;
        dut.eval();
    }

    // One clock period from a rising edge, with an optional event at offset_ps after it.
    void cycle(long offset_ps = -1, const std::function<void()> &event = {}) {
        long rise = now_ps;
        if (event && offset_ps < HALF_PS) {
            now_ps = rise + offset_ps;
            event();
        }
        now_ps = rise;
        falling();
        if (event && offset_ps >= HALF_PS) {
            now_ps = rise + offset_ps;
            event();
        }
        now_ps = rise + PERIOD_PS;
        rising();
    }

    void run(int cycles) {
        for (int i = 0; i < cycles; i++)
            cycle();
    }

    void run_queue() {
        while (!queue.empty())
            cycle();
        run(LATENCY + 1);
    }

    // CLK stays low for ps after a falling edge, with events on the way.
    void stopped(long ps) {
        now_ps += ps;
    }

    void set_en(int level) {
        dut.en = level;
        dut.eval();
        if (level) {
            en_rise_ps = now_ps;
            restart();
        } else {
            check(dut.valid == 0 && dut.model_valid == 0, "VALID high just after EN fell");
        }
    }

    void set_rst_n(int level) {
        dut.rst_n = level;
        dut.eval();
        if (level) {
            restart();
        } else {
            history.clear();
            code_of_word.clear();
            check(dut.code == 0 && dut.ovr == 0 && dut.valid == 0 && dut.model_valid == 0,
                  "outputs not cleared just after RST_N fell");
        }
    }

    // The model's phase for a word put on QA or QB between edges, then the inputs back.
    int read_phase(uint16_t word, bool ring_a) {
        uint16_t held = ring_a ? dut.qa : dut.qb;
        (ring_a ? dut.qa : dut.qb) = word;
        dut.eval();
        int phase = ring_a ? dut.model_phase_a : dut.model_phase_b;
        (ring_a ? dut.qa : dut.qb) = held;
        dut.eval();
        return phase;
    }

    void restart() {
        start_ps = now_ps;
        edges_since_start = 0;
    }

    void check_outputs() {
        int code = int(int8_t(uint8_t(dut.code) << 2)) >> 2;
        size_t n = history.size();
        bool running = dut.en && dut.rst_n;
        if (!running)
            check(dut.valid == 0, "VALID high while EN is low or in reset");
        if (!dut.rst_n)
            check(dut.code == 0 && dut.ovr == 0, "CODE or OVR not cleared in reset");

        // CODE AND OVR AGAINST THE MODEL
        // Both are compared once the pipeline holds only words registered since reset
        // was released: the code of words n - 5 and n - 4 leaves on the n-th edge.
        if (n >= LATENCY + 1) {
            const Registered &older = history[n - LATENCY - 1];
            const Registered &newer = history[n - LATENCY];
            int model_code = int(int8_t(uint8_t(dut.model_code) << 2)) >> 2;
            code_of_word[n - LATENCY] = code;
            compared++;
            char text[256];
            std::snprintf(text, sizeof text, "words A %s -> %s, B %s -> %s: CODE %d OVR %d, model %d and %d",
                          bits(older.word.a).c_str(), bits(newer.word.a).c_str(), bits(older.word.b).c_str(),
                          bits(newer.word.b).c_str(), code, int(dut.ovr), model_code, int(dut.model_ovr));
            check(code == model_code && dut.ovr == dut.model_ovr, text);
        }

        // VALID AGAINST THE MODEL
        check(dut.valid == dut.model_valid, "VALID " + std::to_string(dut.valid) + ", model " + std::to_string(dut.model_valid));

        // VALID
        if (dut.valid) {
            bool settled = n >= LATENCY + 1 && running && history[n - LATENCY - 1].sampled_ps >= en_rise_ps + STARTUP_PS;
            check(settled, "VALID high for a word sampled within the start-up, or before the pipeline filled");
        } else if (running && edges_since_start >= VALID_BY_EDGE) {
            check(false, "VALID still low " + std::to_string(edges_since_start) + " edges after start");
        }
    }
};

// WORD SEQUENCES
std::vector<int> de_bruijn_32_2() {
    // Every ordered pair of phases appears once as neighbours (with the first element
    // repeated at the end to close the cycle).
    std::vector<int> a(3, 0), sequence;
    std::function<void(int, int)> build = [&](int t, int p) {
        if (t > 2) {
            if (2 % p == 0)
                for (int j = 1; j <= p; j++)
                    sequence.push_back(a[j]);
        } else {
            a[t] = a[t - p];
            build(t + 1, p);
            for (int j = a[t - p] + 1; j < CODES; j++) {
                a[t] = j;
                build(t + 1, t);
            }
        }
    };
    build(1, 1);
    sequence.push_back(sequence.front());
    return sequence;
}

std::vector<Word> read_words(const char *path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(std::string("cannot read ") + path);
    std::vector<Word> words;
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        std::string a, b, rest;
        fields >> a >> b;
        if (a.size() != 16 || b.size() != 16 || a.find_first_not_of("01") != std::string::npos ||
            b.find_first_not_of("01") != std::string::npos || (fields >> rest))
            throw std::runtime_error("unreadable word line: " + line);
        words.push_back({uint16_t(std::stoul(a, nullptr, 2)), uint16_t(std::stoul(b, nullptr, 2))});
    }
    if (words.size() < 2)
        throw std::runtime_error(std::string("fewer than two words in ") + path);
    return words;
}

std::vector<int> read_codes(const char *path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(std::string("cannot read ") + path);
    std::vector<int> codes;
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty())
            continue;
        size_t used;
        codes.push_back(std::stoi(line, &used));
        if (used != line.size())
            throw std::runtime_error("unreadable code line: " + line);
    }
    return codes;
}

// SECTIONS
void reset_and_enable(Bench &bench) {
    bench.section = "first reset";
    bench.run(4);
    bench.falling();
    bench.set_rst_n(1);
    bench.now_ps = bench.last_fall_ps + HALF_PS;
    bench.rising();
    bench.run(3);
    bench.cycle(700, [&] { bench.set_en(1); });
    bench.run(VALID_BY_EDGE + 2);
}

void phases_and_wraps(Bench &bench) {
    bench.section = "phases and wraps";
    std::vector<int> sequence = de_bruijn_32_2();
    size_t size = sequence.size();
    for (size_t i = 0; i < size; i++) {
        int phase_b = (5 * sequence[(i + 300) % (size - 1)] + 7) % CODES;
        bench.queue.push_back({word_for_phase(sequence[i]), word_for_phase(phase_b)});
    }
    bench.run_queue();
}

void single_bubbles(Bench &bench) {
    bench.section = "single bubbles";
    for (int step = 0; step < 512; step++) {
        int phase_a = (7 * step) % CODES, bit_a = step / CODES;
        int phase_b = (13 * step + 3) % CODES, bit_b = (step / CODES + 5) % 16;
        Word word{uint16_t(word_for_phase(phase_a) ^ (1 << bit_a)), uint16_t(word_for_phase(phase_b) ^ (1 << bit_b))};
        int read_a = bench.read_phase(word.a, true), read_b = bench.read_phase(word.b, false);
        int error_a = ((read_a - phase_a) % CODES + CODES + 1) % CODES;
        int error_b = ((read_b - phase_b) % CODES + CODES + 1) % CODES;
        bench.check(error_a <= 2 && error_b <= 2,
                    "model reads bubble word " + bits(word.a) + " " + bits(word.b) + " off by more than one code");
        bench.queue.push_back(word);
    }
    bench.run_queue();
}

void overload(Bench &bench) {
    for (int starved : {0, 1, 2, 3, 4, 5}) {
        for (int fast : {20, 28}) {
            for (int side = 0; side < 2; side++) {
                bench.section = "overload, ring " + std::string(side ? "A" : "B") + " starved at " + std::to_string(starved) +
                                " codes, the other at " + std::to_string(fast);
                int phase_starved = 9, phase_fast = 22;
                for (int i = 0; i < 12; i++) {
                    phase_starved = (phase_starved + starved) % CODES;
                    phase_fast = (phase_fast + fast) % CODES;
                    Word word{word_for_phase(side ? phase_starved : phase_fast), word_for_phase(side ? phase_fast : phase_starved)};
                    bench.queue.push_back(word);
                }
                int expected = starved <= 3 ? (side ? -31 : 31) : (side ? starved - fast : fast - starved);
                for (int i = 0; i < 12; i++) {
                    bench.cycle();
                    if (i >= LATENCY + 1) {
                        int code = int(int8_t(uint8_t(bench.dut.code) << 2)) >> 2;
                        bench.check(code == expected && bench.dut.ovr == (starved <= 3),
                                    "CODE " + std::to_string(code) + " OVR " + std::to_string(bench.dut.ovr) +
                                        ", expected " + std::to_string(expected));
                    }
                }
                bench.run_queue();
            }
        }
    }
}

void random_words(Bench &bench, int count, uint32_t &seed) {
    int phase_a = 3, phase_b = 17;
    for (int i = 0; i < count; i++) {
        seed = seed * 1664525u + 1013904223u;
        phase_a = (phase_a + 5 + (seed >> 8) % 20) % CODES;
        phase_b = (phase_b + 5 + (seed >> 16) % 20) % CODES;
        bench.queue.push_back({word_for_phase(phase_a), word_for_phase(phase_b)});
    }
}

// Every 16-bit word on both rings, most with several boundaries after the majority, so
// that the encoder and the model are held to the same rule for words no ring makes.
// Ring B takes the words in another order, so that each pair of successive words differs.
void every_word(Bench &bench) {
    bench.section = "every word";
    for (uint32_t i = 0; i < 65536; i++)
        bench.queue.push_back({uint16_t(i), uint16_t(i * 40503u + 12345u)});
    bench.run_queue();
}

void en_toggles(Bench &bench) {
    uint32_t seed = 12345;
    int case_index = 0;
    for (long fall_offset : {100L, 999L, 1001L, 1900L}) {
        for (long rise_offset : {50L, 1000L, 1500L}) {
            for (int low_cycles : {0, 1, 3}) {
                bench.section = "EN toggle with CLK running, case " + std::to_string(case_index++);
                random_words(bench, 30, seed);
                bench.cycle(fall_offset, [&] { bench.set_en(0); });
                bench.run(low_cycles);
                bench.cycle(rise_offset, [&] { bench.set_en(1); });
                bench.run(VALID_BY_EDGE + 3);
            }
        }
    }

    bench.section = "short EN pulse low inside one cycle";
    random_words(bench, 30, seed);
    bench.cycle(300, [&] {
        bench.set_en(0);
        bench.now_ps += 200;
        bench.set_en(1);
    });
    bench.run(VALID_BY_EDGE + 3);

    bench.section = "EN low during start-up";
    for (int at : {3, 8, 13, 14, 15}) {
        random_words(bench, 40, seed);
        bench.cycle(500, [&] { bench.set_en(0); });
        bench.cycle(500, [&] { bench.set_en(1); });
        bench.run(at);
        bench.cycle(1200, [&] { bench.set_en(0); });
        bench.run(2);
        bench.cycle(1200, [&] { bench.set_en(1); });
        bench.run(VALID_BY_EDGE + 3);
    }
    bench.queue.clear();
}

void clock_stopped(Bench &bench) {
    uint32_t seed = 777;
    for (long gap : {1000L, 5000L, 50000L}) {
        bench.section = "CLK stopped while EN is low, EN rising before CLK restarts, gap " + std::to_string(gap) + " ps";
        random_words(bench, 30, seed);
        bench.falling();
        bench.stopped(300);
        bench.set_en(0);
        bench.stopped(gap);
        bench.set_en(1);
        bench.stopped(400);
        bench.rising();
        bench.run(VALID_BY_EDGE + 3);

        bench.section = "CLK stopped, EN low and high again with no edge between, gap " + std::to_string(gap) + " ps";
        random_words(bench, 30, seed);
        bench.falling();
        bench.stopped(200);
        bench.set_en(0);
        bench.stopped(200);
        bench.set_en(1);
        bench.stopped(gap);
        bench.rising();
        bench.run(VALID_BY_EDGE + 3);

        bench.section = "EN low, CLK stopped and restarted while EN is low, gap " + std::to_string(gap) + " ps";
        random_words(bench, 30, seed);
        bench.cycle(400, [&] { bench.set_en(0); });
        bench.falling();
        bench.stopped(gap);
        bench.rising();
        bench.run(2);
        bench.cycle(1300, [&] { bench.set_en(1); });
        bench.run(VALID_BY_EDGE + 3);
    }
    bench.queue.clear();
}

void resets(Bench &bench) {
    uint32_t seed = 4242;
    int case_index = 0;
    for (long offset : {200L, 1000L, 1700L}) {
        for (int held : {0, 2}) {
            bench.section = "reset while running, case " + std::to_string(case_index++);
            random_words(bench, 40, seed);
            bench.run(5);
            bench.cycle(offset, [&] { bench.set_rst_n(0); });
            bench.run(held);
            bench.falling();
            bench.set_rst_n(1);
            bench.now_ps = bench.last_fall_ps + HALF_PS;
            bench.rising();
            bench.run(VALID_BY_EDGE + 3);
        }
    }

    bench.section = "reset with CLK stopped";
    random_words(bench, 40, seed);
    bench.falling();
    bench.stopped(300);
    bench.set_rst_n(0);
    bench.stopped(5000);
    bench.set_rst_n(1);
    bench.stopped(300);
    bench.rising();
    bench.run(VALID_BY_EDGE + 3);

    bench.section = "reset while EN is low, EN rising during reset";
    random_words(bench, 40, seed);
    bench.cycle(400, [&] { bench.set_en(0); });
    bench.cycle(600, [&] { bench.set_rst_n(0); });
    bench.cycle(800, [&] { bench.set_en(1); });
    bench.falling();
    bench.set_rst_n(1);
    bench.now_ps = bench.last_fall_ps + HALF_PS;
    bench.rising();
    bench.run(VALID_BY_EDGE + 3);
    bench.queue.clear();
}

int replay(Bench &bench, const std::vector<Word> &words, const std::vector<int> &expected) {
    bench.section = "replay";
    if (expected.size() != words.size() - 1)
        throw std::runtime_error(std::to_string(words.size()) + " replay words but " + std::to_string(expected.size()) +
                                 " expected codes");
    bench.run(2);
    size_t first = bench.history.size();
    for (const Word &word : words)
        bench.queue.push_back(word);
    bench.run_queue();
    int mismatches = 0;
    for (size_t k = 1; k < words.size(); k++) {
        auto found = bench.code_of_word.find(first + k);
        if (found == bench.code_of_word.end() || found->second != expected[k - 1]) {
            mismatches++;
            std::printf("replay mismatch at sample %zu: CODE %s, Python decoder %d\n", k,
                        found == bench.code_of_word.end() ? "missing" : std::to_string(found->second).c_str(),
                        expected[k - 1]);
        }
    }
    return mismatches;
}

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);
    if (argc != 3) {
        std::fprintf(stderr, "usage: %s WORDS CODES\n", argv[0]);
        return 2;
    }
    try {
        std::vector<Word> words = read_words(argv[1]);
        std::vector<int> codes = read_codes(argv[2]);

        Bench bench;
        bench.section = "stimulus";
        for (int phase = 0; phase < CODES; phase++)
            bench.check(bench.read_phase(word_for_phase(phase), phase % 2) == phase,
                        "the model does not read word_for_phase at " + std::to_string(phase));

        reset_and_enable(bench);
        phases_and_wraps(bench);
        single_bubbles(bench);
        overload(bench);
        every_word(bench);
        en_toggles(bench);
        clock_stopped(bench);
        resets(bench);
        int mismatches = replay(bench, words, codes);
        bench.dut.final();

        std::printf("checks = %ld\n", bench.checks);
        std::printf("failures = %d\n", bench.failures);
        std::printf("replay_mismatches = %d\n", mismatches);
        std::printf("model_comparisons = %ld\n", bench.compared);
        std::printf("multi_boundary_words = %d\n", int(bench.dut.multi_boundary_words));
    } catch (const std::exception &error) {
        std::fprintf(stderr, "encoder bench: %s\n", error.what());
        return 1;
    }
    return 0;
}
