#include <fstream>
#include <string>

#include "check.hpp"
#include "edges.hpp"
#include "record.hpp"

using lifsynth::MeasureError;
using lifsynth::Record;

namespace {

std::string write_text(const std::string& name, const std::string& text)
{
    const std::string path = test::scratch() + "/" + name;
    std::ofstream(path) << text;
    return path;
}

// Message of the error that reading raises, empty if none
std::string read_error(const std::string& path)
{
    try {
        Record::read(path);
    } catch (const MeasureError& error) {
        return error.what();
    }
    return "";
}

bool mentions(const std::string& message, const std::string& word)
{
    return message.find(word) != std::string::npos;
}

const std::string header = " time            v(ref)          v(div)         \n";

test::Register ngspice_layout("reader: ngspice wrdata sample", [](test::Checker& check) {
    const Record record = Record::read(test::cases() + "/measure_wrdata.txt");
    check(record.has("v(ref)") && record.has("V(DIV)"), "columns by name, any case");
    check(record.rows() > 100, "rows read");
    check.near(record.time().front(), 0.0, 0.0, "first time");
    check.near(record.time().back(), 20e-9, 1e-15, "last time");

    // ref is 0.6 + 0.6 sin(2 pi 104 MHz t), div rises from 1 ns every 9.6 ns with 50 ps ramps
    const auto ref = lifsynth::rising_edges(record.time(), record.column("v(ref)"), 0.6, 0.06);
    check.equal(static_cast<long long>(ref.size()), 2, "ref edges");
    for (std::size_t k = 0; k < ref.size(); ++k)
        check.near(ref[k], static_cast<double>(k + 1) / 104e6, 1e-12, "ref edge " + std::to_string(k));
    const auto div = lifsynth::rising_edges(record.time(), record.column("v(div)"), 0.6, 0.06);
    check.equal(static_cast<long long>(div.size()), 2, "div edges");
    if (div.size() == 2) {
        check.near(div[0], 1.025e-9, 1e-14, "first div edge");
        check.near(div[1], 10.625e-9, 1e-14, "second div edge");
    }
});

test::Register interpolation("reader: value between rows", [](test::Checker& check) {
    const Record record = Record::read(write_text("interpolate.txt", header
        + " 0.0e+00 0.0e+00 1.2e+00\n 1.0e-09 1.0e+00 1.2e+00\n 3.0e-09 -1.0e+00 0.0e+00\n"));
    const auto& ref = record.column("v(ref)");
    check.near(record.value_at(ref, 0.25e-9), 0.25, 1e-12, "rising segment");
    check.near(record.value_at(ref, 2.5e-9), -0.5, 1e-12, "falling segment");
    check.near(record.value_at(ref, 5e-9), -1.0, 0.0, "held after the end");
});

test::Register missing_file("reader: missing file fails", [](test::Checker& check) {
    const std::string message = read_error(test::scratch() + "/absent.txt");
    check(mentions(message, "cannot open"), "message: " + message);
});

test::Register empty_file("reader: empty file fails", [](test::Checker& check) {
    const std::string message = read_error(write_text("empty.txt", "\n\n"));
    check(mentions(message, "no header"), "message: " + message);
});

test::Register missing_column("reader: missing column fails", [](test::Checker& check) {
    const Record record = Record::read(write_text("columns.txt", header
        + " 0.0e+00 0.0e+00 0.0e+00\n 1.0e-09 1.0e+00 1.0e+00\n"));
    std::string message;
    try {
        record.column("v(p3)");
    } catch (const MeasureError& error) {
        message = error.what();
    }
    check(mentions(message, "no column 'v(p3)'"), "message: " + message);
    check(!record.has("v(p3)"), "has() of a missing column");
});

test::Register not_a_number("reader: non-numeric field fails", [](test::Checker& check) {
    for (const std::string field : {"abc", "1.0e-9x", "nan", "inf", "-"}) {
        const std::string message = read_error(write_text("number.txt", header
            + " 0.0e+00 0.0e+00 0.0e+00\n 1.0e-09 " + field + " 1.0e+00\n 2.0e-09 0 0\n"));
        check(mentions(message, "line 3") && mentions(message, "not a number"),
              "field '" + field + "': " + message);
    }
});

test::Register field_count("reader: wrong number of fields fails", [](test::Checker& check) {
    for (const std::string row : {" 1.0e-09 1.0e+00\n", " 1.0e-09 1.0e+00 1.0 2.0\n"}) {
        const std::string message = read_error(write_text("fields.txt", header
            + " 0.0e+00 0.0e+00 0.0e+00\n" + row + " 2.0e-09 0 0\n"));
        check(mentions(message, "line 3") && mentions(message, "fields"), "row '" + row + "': " + message);
    }
});

test::Register time_order("reader: time not increasing fails", [](test::Checker& check) {
    for (const std::string second : {"1.0e-09", "0.5e-09"}) {
        const std::string message = read_error(write_text("order.txt", header
            + " 0.0e+00 0 0\n 1.0e-09 0 0\n " + second + " 0 0\n"));
        check(mentions(message, "line 4") && mentions(message, "does not increase"),
              "time " + second + ": " + message);
    }
});

test::Register too_few_rows("reader: too few rows fails", [](test::Checker& check) {
    for (const std::string rows : {"", " 0.0e+00 0 0\n"}) {
        const std::string message = read_error(write_text("rows.txt", header + rows));
        check(mentions(message, "rows"), "message: " + message);
    }
});

test::Register time_column("reader: first column must be time", [](test::Checker& check) {
    const std::string message = read_error(write_text("single.txt",
        " time v(ref) time v(div)\n 0 0 0 0\n 1e-9 1 1e-9 1\n"));
    check(mentions(message, "twice"), "repeated time column: " + message);
    const std::string other = read_error(write_text("first.txt", " v(ref) v(div)\n 0 0\n 1 1\n"));
    check(mentions(other, "expected 'time'"), "message: " + other);
});

}  // namespace
