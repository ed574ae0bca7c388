// ============================================================================
// logic.cpp  Verilated pll_ctrl with an APB master
// ============================================================================
#include "logic.hpp"

#include "Vpll_ctrl.h"
#include "verilated.h"

#include <stdexcept>

namespace loopsim {

namespace {

const int bus_timeout_cycles = 64;

}  // namespace

struct Logic::Model {
    VerilatedContext context;
    Vpll_ctrl        top{&context, "pll_ctrl"};
};

Logic::Logic() : model_(std::make_unique<Model>())
{
    Vpll_ctrl& top = model_->top;
    top.clk = 0;
    top.rst_n = 0;
    top.fbc = 0;
    top.wide = 0;
    top.rail = 0;
    top.psel = 0;
    top.penable = 0;
    top.pwrite = 0;
    top.paddr = 0;
    top.pwdata = 0;
    top.eval();
}

Logic::~Logic()
{
    model_->top.final();
}

void Logic::set_reset(bool asserted)
{
    model_->top.rst_n = asserted ? 0 : 1;
    model_->top.eval();
}

void Logic::set_fbc(bool level)
{
    model_->top.fbc = level;
    model_->top.eval();
}

void Logic::set_wide(bool level)
{
    model_->top.wide = level;
    model_->top.eval();
}

void Logic::set_rail(bool level)
{
    model_->top.rail = level;
    model_->top.eval();
}

void Logic::set_clk(bool level)
{
    Vpll_ctrl& top = model_->top;
    bool rising = level && !clk_;
    clk_ = level;

    // The completing edge of an access phase ends the transfer with the data seen before it
    bool completes = rising && phase_ == Phase::access && top.pready;
    int data = top.prdata;

    top.clk = level;
    top.eval();
    if (!rising)
        return;

    if (completes) {
        Transfer done = std::move(transfers_.front());
        transfers_.pop_front();
        phase_ = Phase::idle;
        if (done.done)
            done.done(data);
    } else if (phase_ == Phase::setup) {
        phase_ = Phase::access;
    }
    if (phase_ == Phase::idle && !transfers_.empty())
        phase_ = Phase::setup;
    drive_bus();
}

void Logic::drive_bus()
{
    Vpll_ctrl& top = model_->top;
    if (phase_ == Phase::idle) {
        top.psel = 0;
        top.penable = 0;
        top.pwrite = 0;
    } else {
        const Transfer& transfer = transfers_.front();
        top.psel = 1;
        top.penable = phase_ == Phase::access;
        top.pwrite = transfer.write;
        top.paddr = transfer.address & 0x3F;
        top.pwdata = transfer.data & 0xFF;
    }
    top.eval();
}

LogicOutputs Logic::outputs() const
{
    const Vpll_ctrl& top = model_->top;
    LogicOutputs out;
    out.en_bias   = top.en_bias;
    out.en_vco    = top.en_vco;
    out.en_pfd    = top.en_pfd;
    out.en_cp     = top.en_cp;
    out.preset    = top.preset;
    out.precharge = top.precharge;
    out.locked    = top.locked;
    out.fail      = top.fail;
    out.band      = top.band;
    out.trim      = top.trim;
    out.en_div    = top.en_div;
    out.m100      = top.m100;
    out.m250      = top.m250;
    return out;
}

void Logic::write(int address, int data, std::function<void(int)> done)
{
    transfers_.push_back({true, address, data, std::move(done)});
}

void Logic::read(int address, std::function<void(int)> done)
{
    transfers_.push_back({false, address, 0, std::move(done)});
}

// ----------------------------------------------------------------------------
// Standalone clocking
// ----------------------------------------------------------------------------
void Logic::cycle()
{
    set_clk(true);
    set_clk(false);
}

void Logic::reset_cycles(int cycles)
{
    set_reset(true);
    for (int i = 0; i < cycles; ++i)
        cycle();
    set_reset(false);
    cycle();
}

int Logic::read_now(int address)
{
    int value = -1;
    read(address, [&value](int data) { value = data; });
    for (int i = 0; i < bus_timeout_cycles && value < 0; ++i)
        cycle();
    if (value < 0)
        throw std::runtime_error("APB read of " + std::to_string(address) + " never completed");
    return value;
}

void Logic::write_now(int address, int data)
{
    write(address, data);
    for (int i = 0; i < bus_timeout_cycles && !bus_idle(); ++i)
        cycle();
    if (!bus_idle())
        throw std::runtime_error("APB write of " + std::to_string(address) + " never completed");
}

}  // namespace loopsim
