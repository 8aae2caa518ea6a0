#include "controller.hpp"

#include "Vlifsynth_ctrl.h"
#include "Vlifsynth_ctrl___024root.h"
#include "verilated.h"

namespace lifsynth::model {

namespace {

// Every model shares one context, which lives to the end of the process: a model
// destroyed in a context of its own hung on the context's scope lock.
VerilatedContext& shared_context()
{
    static VerilatedContext* context = new VerilatedContext;
    return *context;
}

}  // namespace

Controller::Controller()
{
    top_ = std::make_unique<Vlifsynth_ctrl>(&shared_context(), "ctrl");
    top_->ref_clk = 0;
    top_->div_clk = 0;
    top_->vint_rail = 0;
    top_->rst_n = 1;
    top_->addr = 0;
    top_->write = 0;
    top_->wdata = 0;
    top_->eval();
    update();
}

Controller::~Controller() = default;

void Controller::reset(bool asserted)
{
    top_->rst_n = asserted ? 0 : 1;
    top_->eval();
    update();
}

void Controller::reference(bool level)
{
    if (level && !writes_.empty()) {
        top_->addr = static_cast<std::uint8_t>(writes_.front().first);
        top_->wdata = writes_.front().second;
        top_->write = 1;
        writes_.pop_front();
        top_->eval();
        top_->ref_clk = 1;
        top_->eval();
        top_->write = 0;
        top_->wdata = 0;
        top_->eval();
    } else {
        top_->ref_clk = level ? 1 : 0;
        top_->eval();
    }
    update();
}

void Controller::divider(bool level)
{
    top_->div_clk = level ? 1 : 0;
    top_->eval();
    update();
}

void Controller::rail(bool flagged)
{
    top_->vint_rail = flagged ? 1 : 0;
    top_->eval();
}

std::uint32_t Controller::read(int address)
{
    top_->addr = static_cast<std::uint8_t>(address);
    top_->eval();
    return top_->rdata;
}

int Controller::loaded_integer() const { return top_->rootp->lifsynth_ctrl__DOT__div_domain__DOT__int_ratio; }

std::uint32_t Controller::loaded_fraction() const
{
    return top_->rootp->lifsynth_ctrl__DOT__div_domain__DOT__frac;
}

bool Controller::loaded_fractional() const
{
    return top_->rootp->lifsynth_ctrl__DOT__div_domain__DOT__fractional != 0;
}

void Controller::update()
{
    outputs_.en = top_->en;
    outputs_.close = top_->close;
    outputs_.hold = top_->hold;
    outputs_.vpre_sel = top_->vpre_sel;
    outputs_.band = top_->band;
    outputs_.trimp = top_->trimp;
    outputs_.trimi = top_->trimi;
    outputs_.p = top_->p;
    outputs_.locked = top_->locked;
    outputs_.lost = top_->lost;
    outputs_.cal_done = top_->cal_done;
    outputs_.cal_fail = top_->cal_fail;
}

}  // namespace lifsynth::model
