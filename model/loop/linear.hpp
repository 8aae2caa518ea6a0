// Small dense matrices for the filter's state equations
#pragma once

#include <complex>
#include <cstddef>
#include <vector>

namespace lifsynth::model {

class Matrix {
public:
    Matrix() = default;
    Matrix(std::size_t rows, std::size_t columns) : rows_(rows), columns_(columns), data_(rows * columns, 0.0) {}

    static Matrix identity(std::size_t size);

    double& operator()(std::size_t row, std::size_t column) { return data_[row * columns_ + column]; }
    double operator()(std::size_t row, std::size_t column) const { return data_[row * columns_ + column]; }
    std::size_t rows() const { return rows_; }
    std::size_t columns() const { return columns_; }

    Matrix operator*(const Matrix& other) const;
    Matrix operator+(const Matrix& other) const;
    Matrix operator*(double scale) const;
    std::vector<double> operator*(const std::vector<double>& vector) const;

    double norm_one() const;

private:
    std::size_t rows_ = 0;
    std::size_t columns_ = 0;
    std::vector<double> data_;
};

// Solves a X = b for square a by Gaussian elimination with partial pivoting
Matrix solve(Matrix a, Matrix b);

// e^a, Pade approximant of degree 13 with scaling and squaring
Matrix exponential(const Matrix& a);

// c (s I - a)^-1 b for one output row c and one input column b
std::complex<double> transfer(const Matrix& a, const std::vector<double>& b, const std::vector<double>& c,
                              std::complex<double> s);

}  // namespace lifsynth::model
