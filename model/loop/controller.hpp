// The Verilated control logic, clocked by the model's reference and divider edges
#pragma once

#include <cstdint>
#include <deque>
#include <memory>
#include <utility>

class Vlifsynth_ctrl;

namespace lifsynth::model {

struct ControlOutputs {
    bool en = false;
    bool close = false;
    bool hold = false;
    int vpre_sel = 0;
    int band = 8;
    int trimp = 32;
    int trimi = 32;
    int p = 8;
    bool locked = false;
    bool lost = false;
    bool cal_done = false;
    bool cal_fail = false;
};

// Register addresses and fields
namespace reg {
constexpr int ctrl = 0;
constexpr int integer = 1;
constexpr int fraction = 2;
constexpr int settle = 3;
constexpr int status = 4;
constexpr int force = 5;
constexpr int kv = 6;

constexpr std::uint32_t mode_integer = 1;
constexpr std::uint32_t mode_fractional = 2;
constexpr std::uint32_t start = 4;
constexpr std::uint32_t status_cfg_err = 1u << 14;

constexpr std::uint32_t force_band(int band) { return static_cast<std::uint32_t>(band) | (1u << 4); }
constexpr std::uint32_t force_trim(int code) { return (static_cast<std::uint32_t>(code) << 5) | (1u << 11); }
}  // namespace reg

class Controller {
public:
    Controller();
    ~Controller();
    Controller(const Controller&) = delete;
    Controller& operator=(const Controller&) = delete;

    void reset(bool asserted);
    void reference(bool level);
    void divider(bool level);
    // The integrator's rail flag, asynchronous to both clocks
    void rail(bool flagged);

    // Written on the next rising reference edge, one a cycle
    void write(int address, std::uint32_t value) { writes_.emplace_back(address, value); }
    bool writes_pending() const { return !writes_.empty(); }
    std::uint32_t read(int address);

    const ControlOutputs& outputs() const { return outputs_; }

    // Ratio as loaded in the divider domain
    int loaded_integer() const;
    std::uint32_t loaded_fraction() const;
    bool loaded_fractional() const;

private:
    void update();

    std::unique_ptr<Vlifsynth_ctrl> top_;
    std::deque<std::pair<int, std::uint32_t>> writes_;
    ControlOutputs outputs_;
};

}  // namespace lifsynth::model
