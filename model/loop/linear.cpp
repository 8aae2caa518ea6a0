#include "linear.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace lifsynth::model {

Matrix Matrix::identity(std::size_t size)
{
    Matrix m(size, size);
    for (std::size_t i = 0; i < size; ++i)
        m(i, i) = 1.0;
    return m;
}

Matrix Matrix::operator*(const Matrix& other) const
{
    Matrix result(rows_, other.columns_);
    const std::size_t width = other.columns_;
    for (std::size_t i = 0; i < rows_; ++i) {
        double* const out = result.data_.data() + i * width;
        for (std::size_t k = 0; k < columns_; ++k) {
            const double value = data_[i * columns_ + k];
            if (value == 0.0)
                continue;
            const double* const row = other.data_.data() + k * width;
            for (std::size_t j = 0; j < width; ++j)
                out[j] += value * row[j];
        }
    }
    return result;
}

Matrix Matrix::operator+(const Matrix& other) const
{
    Matrix result = *this;
    for (std::size_t i = 0; i < data_.size(); ++i)
        result.data_[i] += other.data_[i];
    return result;
}

Matrix Matrix::operator*(double scale) const
{
    Matrix result = *this;
    for (double& value : result.data_)
        value *= scale;
    return result;
}

std::vector<double> Matrix::operator*(const std::vector<double>& vector) const
{
    std::vector<double> result(rows_, 0.0);
    for (std::size_t i = 0; i < rows_; ++i) {
        double sum = 0.0;
        for (std::size_t j = 0; j < columns_; ++j)
            sum += (*this)(i, j) * vector[j];
        result[i] = sum;
    }
    return result;
}

double Matrix::norm_one() const
{
    double best = 0.0;
    for (std::size_t j = 0; j < columns_; ++j) {
        double sum = 0.0;
        for (std::size_t i = 0; i < rows_; ++i)
            sum += std::fabs((*this)(i, j));
        best = std::max(best, sum);
    }
    return best;
}

Matrix solve(Matrix a, Matrix b)
{
    const std::size_t n = a.rows();
    for (std::size_t column = 0; column < n; ++column) {
        std::size_t pivot = column;
        for (std::size_t row = column + 1; row < n; ++row)
            if (std::fabs(a(row, column)) > std::fabs(a(pivot, column)))
                pivot = row;
        if (a(pivot, column) == 0.0)
            throw std::runtime_error("singular matrix");
        if (pivot != column) {
            for (std::size_t j = 0; j < n; ++j)
                std::swap(a(pivot, j), a(column, j));
            for (std::size_t j = 0; j < b.columns(); ++j)
                std::swap(b(pivot, j), b(column, j));
        }
        for (std::size_t row = column + 1; row < n; ++row) {
            const double factor = a(row, column) / a(column, column);
            if (factor == 0.0)
                continue;
            for (std::size_t j = column; j < n; ++j)
                a(row, j) -= factor * a(column, j);
            for (std::size_t j = 0; j < b.columns(); ++j)
                b(row, j) -= factor * b(column, j);
        }
    }
    Matrix x(n, b.columns());
    for (std::size_t j = 0; j < b.columns(); ++j)
        for (std::size_t i = n; i-- > 0;) {
            double sum = b(i, j);
            for (std::size_t k = i + 1; k < n; ++k)
                sum -= a(i, k) * x(k, j);
            x(i, j) = sum / a(i, i);
        }
    return x;
}

Matrix exponential(const Matrix& a)
{
    static const double pade[] = {64764752532480000.0, 32382376266240000.0, 7771770303897600.0,
                                  1187353796428800.0,  129060195264000.0,   10559470521600.0,
                                  670442572800.0,      33522128640.0,       1323241920.0,
                                  40840800.0,          960960.0,            16380.0,
                                  182.0,               1.0};
    const std::size_t n = a.rows();
    const double norm = a.norm_one();
    int squarings = 0;
    if (norm > 5.371920351148152)
        squarings = static_cast<int>(std::ceil(std::log2(norm / 5.371920351148152)));
    const Matrix scaled = a * std::ldexp(1.0, -squarings);

    const Matrix identity = Matrix::identity(n);
    const Matrix a2 = scaled * scaled;
    const Matrix a4 = a2 * a2;
    const Matrix a6 = a4 * a2;
    const Matrix u_inner = a6 * pade[13] + a4 * pade[11] + a2 * pade[9];
    const Matrix u = scaled * (a6 * u_inner + a6 * pade[7] + a4 * pade[5] + a2 * pade[3] + identity * pade[1]);
    const Matrix v_inner = a6 * pade[12] + a4 * pade[10] + a2 * pade[8];
    const Matrix v = a6 * v_inner + a6 * pade[6] + a4 * pade[4] + a2 * pade[2] + identity * pade[0];

    Matrix numerator = v + u;
    Matrix denominator = v + u * -1.0;
    Matrix result = solve(denominator, numerator);
    for (int i = 0; i < squarings; ++i)
        result = result * result;
    return result;
}

std::complex<double> transfer(const Matrix& a, const std::vector<double>& b, const std::vector<double>& c,
                              std::complex<double> s)
{
    using complex = std::complex<double>;
    const std::size_t n = a.rows();
    std::vector<complex> m(n * n);
    std::vector<complex> x(b.begin(), b.end());
    for (std::size_t i = 0; i < n; ++i)
        for (std::size_t j = 0; j < n; ++j)
            m[i * n + j] = (i == j ? s : complex(0.0)) - a(i, j);

    for (std::size_t column = 0; column < n; ++column) {
        std::size_t pivot = column;
        for (std::size_t row = column + 1; row < n; ++row)
            if (std::abs(m[row * n + column]) > std::abs(m[pivot * n + column]))
                pivot = row;
        if (std::abs(m[pivot * n + column]) == 0.0)
            throw std::runtime_error("singular matrix at s = " + std::to_string(s.imag()));
        if (pivot != column) {
            for (std::size_t j = 0; j < n; ++j)
                std::swap(m[pivot * n + j], m[column * n + j]);
            std::swap(x[pivot], x[column]);
        }
        for (std::size_t row = column + 1; row < n; ++row) {
            const complex factor = m[row * n + column] / m[column * n + column];
            for (std::size_t j = column; j < n; ++j)
                m[row * n + j] -= factor * m[column * n + j];
            x[row] -= factor * x[column];
        }
    }
    for (std::size_t i = n; i-- > 0;) {
        complex sum = x[i];
        for (std::size_t k = i + 1; k < n; ++k)
            sum -= m[i * n + k] * x[k];
        x[i] = sum / m[i * n + i];
    }
    complex result = 0.0;
    for (std::size_t i = 0; i < n; ++i)
        result += c[i] * x[i];
    return result;
}

}  // namespace lifsynth::model
