// ============================================================================
// logic.hpp  Verilated pll_ctrl with an APB master
// ============================================================================
#pragma once

#include <cstdint>
#include <deque>
#include <functional>
#include <memory>

namespace loopsim {

struct LogicOutputs {
    bool en_bias   = false;
    bool en_vco    = false;
    bool en_pfd    = false;
    bool en_cp     = false;
    bool preset    = false;
    bool precharge = false;
    bool locked    = false;
    bool fail      = false;
    int  band      = 0;
    int  trim      = 0;
    bool en_div    = false;
    bool m100      = false;
    bool m250      = false;
};

// Register addresses
namespace reg {
const int control        = 0x00;
const int status         = 0x01;
const int state          = 0x02;
const int manual         = 0x03;
const int codes          = 0x04;
const int search_window  = 0x05;
const int lock_window    = 0x06;
const int target_low     = 0x07;
const int target_high    = 0x08;
const int count_low      = 0x09;
const int count_high     = 0x0A;
const int acquire_window = 0x0B;
const int mode           = 0x0C;
const int trim_table     = 0x10;
const int typical_count  = 0x20;
}  // namespace reg

class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void set_reset(bool asserted);
    void set_fbc(bool level);
    void set_wide(bool level);
    void set_rail(bool level);

    // Drives clk; APB transfers advance on rising edges
    void set_clk(bool level);
    bool clk() const { return clk_; }

    LogicOutputs outputs() const;

    // Queued APB transfers, run on the following rising edges of clk
    void write(int address, int data, std::function<void(int)> done = nullptr);
    void read(int address, std::function<void(int)> done);
    bool bus_idle() const { return transfers_.empty() && phase_ == Phase::idle; }

    // Standalone clocking while nothing else drives clk
    void cycle();
    void reset_cycles(int cycles);
    int  read_now(int address);
    void write_now(int address, int data);

private:
    enum class Phase { idle, setup, access };

    struct Transfer {
        bool                     write;
        int                      address;
        int                      data;
        std::function<void(int)> done;
    };

    void drive_bus();

    struct Model;
    std::unique_ptr<Model> model_;
    std::deque<Transfer>   transfers_;
    Phase                  phase_ = Phase::idle;
    bool                   clk_   = false;
};

}  // namespace loopsim
