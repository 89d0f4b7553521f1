#include <timba_pll.hpp>

#include <cstdio>
#include <cstdlib>
#include <exception>

int main(int argc, char** argv) {
    if (argc < 2 || argc > 3) {
        std::fprintf(stderr, "usage: timba_example CORNER_FILE [FREQ_MHZ]\n");
        return 2;
    }
    const unsigned freq_mhz = argc == 3 ? std::strtoul(argv[2], nullptr, 10) : 6400;
    if (freq_mhz == 0 || freq_mhz > 8191) {
        std::fprintf(stderr, "timba_example: FREQ_MHZ must be 1 to 8191\n");
        return 2;
    }

    try {
        timba::Pll pll(argv[1]);

        // RESET AND PROGRAMMING
        pll.set_reference(freq_mhz * 1e6 / 32);  // the divider is fixed at 32
        pll.run_for(100e-9);
        pll.set_reset(false);
        pll.run_for(100e-9);
        pll.write(timba::freq_address, freq_mhz);
        pll.write(timba::ctrl_address, 1);  // CTRL.enable
        const double enabled = pll.time();

        // LOCK
        pll.run_until([&] { return pll.locked() || pll.fail(); }, 40e-6);
        const double lock_s = pll.time() - enabled;
        const unsigned status = pll.read(timba::status_address);
        if (!pll.locked()) {
            std::fprintf(stderr, "timba_example: no lock, STATUS 0x%05X (state %u, fail_reason %u)\n", status,
                         status & 0xF, (status >> 17) & 0x3);
            return 1;
        }

        std::printf("temperature_c = %g\n", pll.temperature());
        std::printf("lock_us = %.3f\n", lock_s * 1e6);
        std::printf("band = %d\n", pll.band());
        std::printf("trim = %d\n", pll.trim());
        std::printf("vctrl_v = %.4f\n", pll.vctrl());
        std::printf("output_ghz = %.6f\n", pll.output_frequency() * 1e-9);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "timba_example: %s\n", error.what());
        return 1;
    }
    return 0;
}
